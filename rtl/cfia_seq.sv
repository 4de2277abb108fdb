// Test-mode sequencer of the Coquia amplifier, clocked by the tester's TCK.
// TEST low resets every register asynchronously to NORMAL. Once TEST is high, two TCK
// edges pass it through a reset synchroniser, the third edge enters TONE, and every
// further edge steps GAP, SHORT, GAP, TONE and so on. Each request is a register output,
// so none can glitch. The block also holds the demodulator's LO (cfia_lo), which runs
// on DCLK, asynchronous to TCK.
module cfia_seq (
    input  logic test,
    input  logic tck,
    output logic pad_req,
    output logic tone_req,
    output logic short_req,
    input  logic dclk,
    input  logic demod,
    input  logic pol,
    output logic lo_i,
    output logic lo_ib,
    output logic lo_q,
    output logic lo_qb
);

  logic [1:0] sync;
  logic after_tone;

  // The pad request can only fall on the first TCK edge, because the kit has no usable
  // flop with both set and clear. The test network opens the pads from TEST at once.
  always_ff @(posedge tck or negedge test) begin
    if (!test) begin
      pad_req <= 1'b1;
    end else begin
      pad_req <= 1'b0;
    end
  end

  // reset synchroniser
  always_ff @(posedge tck or negedge test) begin
    if (!test) begin
      sync <= 2'b00;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  // test states
  always_ff @(posedge tck or negedge test) begin
    if (!test) begin
      tone_req   <= 1'b0;
      short_req  <= 1'b0;
      after_tone <= 1'b0;
    end else if (sync[1]) begin
      if (tone_req) begin
        tone_req   <= 1'b0;
        after_tone <= 1'b1;
      end else if (short_req) begin
        short_req  <= 1'b0;
        after_tone <= 1'b0;
      end else if (after_tone) begin
        short_req <= 1'b1;
      end else begin
        tone_req <= 1'b1;
      end
    end
  end

  cfia_lo lo (
      .dclk(dclk),
      .demod(demod),
      .pol(pol),
      .lo_i(lo_i),
      .lo_ib(lo_ib),
      .lo_q(lo_q),
      .lo_qb(lo_qb)
  );

endmodule
