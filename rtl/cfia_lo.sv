// Quadrature LO of the synchronous demodulator, clocked by DCLK at eight times the
// excitation frequency. DEMOD low clears every register at once. Once DEMOD is high,
// a two-flop synchroniser starts a four-bit Johnson counter, and each LO output is a
// flop of its own that takes one counter phase (or its complement) on the next edge.
// Counting rising DCLK edges from the first after DEMOD rises, LO_IB and LO_QB close
// on edge 2, LO_I rises on edge 3 and LO_Q on edge 5, and the period is eight edges.
module cfia_lo (
    input  logic dclk,
    input  logic demod,
    input  logic pol,
    output logic lo_i,
    output logic lo_ib,
    output logic lo_q,
    output logic lo_qb
);

  logic [1:0] sync;
  logic [1:0] pol_sync;
  logic [3:0] count;
  logic phase_i, phase_q;

  // DEMOD synchroniser
  always_ff @(posedge dclk or negedge demod) begin
    if (!demod) begin
      sync <= 2'b00;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  // POL takes two edges here and one more in the LO flops, so the LOs invert on the
  // third rising edge after POL changes (2.5 DCLK periods under the timing rule).
  // It is cleared with the rest, so a POL set before DEMOD rises acts from edge 3
  // and edge 2 always closes LO_IB and LO_QB.
  always_ff @(posedge dclk or negedge demod) begin
    if (!demod) begin
      pol_sync <= 2'b00;
    end else begin
      pol_sync <= {pol_sync[0], pol};
    end
  end

  // Johnson counter, eight states of which every bit is high for four
  always_ff @(posedge dclk or negedge demod) begin
    if (!demod) begin
      count <= 4'b0000;
    end else if (sync[1]) begin
      count <= {count[2:0], ~count[3]};
    end
  end

  // phases for the next edge, LO_Q two DCLK periods behind LO_I
  assign phase_i = sync[1] & ~count[3];
  assign phase_q = sync[1] & count[1];

  // LO flops. sync[0] gates them, so the B outputs close on edge 2 while the counter
  // still waits for sync[1].
  always_ff @(posedge dclk or negedge demod) begin
    if (!demod) begin
      lo_i  <= 1'b0;
      lo_ib <= 1'b0;
      lo_q  <= 1'b0;
      lo_qb <= 1'b0;
    end else begin
      lo_i  <= sync[0] & (phase_i ^ pol_sync[1]);
      lo_ib <= sync[0] & ~(phase_i ^ pol_sync[1]);
      lo_q  <= sync[0] & (phase_q ^ pol_sync[1]);
      lo_qb <= sync[0] & ~(phase_q ^ pol_sync[1]);
    end
  end

endmodule
