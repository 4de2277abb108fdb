// Self-checking bench of cfia_seq, run on the RTL and on the synthesised netlist
`timescale 1ns / 1ps

module cfia_seq_tb;

  localparam real PERIOD = 100.0;
  localparam int STEPS = 12;
  localparam int DROP_COUNTS = 9;
  localparam real DPERIOD = 125.0;
  localparam int LO_EDGES = 28;
  localparam int LO_DROP_COUNTS = 12;

  typedef enum {NORMAL, GAP, TONE, SHORT} state_t;

  logic test;
  logic tck = 1'b0;
  logic demod;
  logic dclk = 1'b0;
  logic pol = 1'b0;
  wire pad_req, tone_req, short_req;
  wire lo_i, lo_ib, lo_q, lo_qb;
  int failures = 0;
  int checks = 0;

  cfia_seq dut (
      .test(test),
      .tck(tck),
      .pad_req(pad_req),
      .tone_req(tone_req),
      .short_req(short_req),
      .dclk(dclk),
      .demod(demod),
      .pol(pol),
      .lo_i(lo_i),
      .lo_ib(lo_ib),
      .lo_q(lo_q),
      .lo_qb(lo_qb)
  );

  // state after a count of edges with TEST high
  function automatic state_t expected(int edges);
    if (edges == 0) return NORMAL;
    if (edges < 3) return GAP;
    case ((edges - 3) % 4)
      0: return TONE;
      2: return SHORT;
      default: return GAP;
    endcase
  endfunction

  // {pad_req, tone_req, short_req}
  function automatic logic [2:0] requests(state_t state);
    case (state)
      NORMAL: return 3'b100;
      TONE: return 3'b010;
      SHORT: return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  function automatic logic [2:0] outputs();
    return {pad_req, tone_req, short_req};
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check_state(string what, state_t state);
    checks++;
    if (outputs() !== requests(state))
      fail($sformatf("%s: requests %b, expected %s (%b)", what, outputs(), state.name(),
                     requests(state)));
  endtask

  // One TCK period from the falling edge: rise after half a period, check just
  // before TCK falls again.
  task automatic clock_edge();
    #(PERIOD / 2) tck = 1'b1;
    #(PERIOD / 2 - 1.0);
  endtask

  task automatic clock_fall();
    #1.0 tck = 1'b0;
  endtask

  task automatic reset();
    test = 1'b0;
    #(PERIOD);
    check_state("reset", NORMAL);
  endtask

  // Overlap check on every change. The check waits 1 ps, so that registers which
  // change in one time step are compared once all have settled.
  always @(pad_req, tone_req, short_req) begin
    #0.001;
    checks++;
    if (int'(pad_req === 1'b1) + int'(tone_req === 1'b1) + int'(short_req === 1'b1) > 1)
      fail($sformatf("requests overlap: %b", outputs()));
  end

  // TEST rises under the tester's rule, at TCK's fall, and the count is exact
  task automatic case_before();
    reset();
    test = 1'b1;
    #(PERIOD / 2 - 1.0) check_state("TEST up before an edge, no edge yet", NORMAL);
    #1.0 tck = 1'b1;
    #(PERIOD / 2 - 1.0) check_state("TEST up before an edge, 1 edge", expected(1));
    clock_fall();
    for (int count = 2; count <= STEPS; count++) begin
      clock_edge();
      check_state($sformatf("TEST up before an edge, %0d edges", count), expected(count));
      clock_fall();
    end
  endtask

  // TEST rises 1 ns after a rising edge, so that edge is not counted
  task automatic case_after();
    reset();
    #(PERIOD / 2) tck = 1'b1;
    #1.0 test = 1'b1;
    #(PERIOD / 2 - 2.0);
    check_state("TEST up after an edge, that edge", NORMAL);
    clock_fall();
    for (int count = 1; count <= STEPS; count++) begin
      clock_edge();
      check_state($sformatf("TEST up after an edge, %0d edges", count), expected(count));
      clock_fall();
    end
  endtask

  // TEST rises in the time step of a rising edge. Which the flops see first is the
  // simulator's event order: TEST is driven by a nonblocking assignment after the
  // blocking TCK edge, so Icarus always evaluates the edge with TEST still low and
  // the run repeats. In silicon the release meets the recovery window of every
  // flop, and the design guarantees only this: the count is exact or one short for
  // the whole run, pad_req is low from the next edge on, and no requests overlap.
  task automatic case_on();
    bit counted = 1'b1;
    bit uncounted = 1'b1;
    reset();
    #(PERIOD / 2);
    tck = 1'b1;
    test <= 1'b1;
    #(PERIOD / 2 - 1.0);
    checks++;
    if (tone_req !== 1'b0 || short_req !== 1'b0)
      fail($sformatf("TEST up on an edge, that edge: requests %b", outputs()));
    clock_fall();
    for (int count = 1; count <= STEPS; count++) begin
      clock_edge();
      checks++;
      if (pad_req !== 1'b0)
        fail($sformatf("TEST up on an edge, %0d edges: pad_req %b", count, pad_req));
      if (outputs() !== requests(expected(count + 1))) counted = 1'b0;
      if (outputs() !== requests(expected(count))) uncounted = 1'b0;
      clock_fall();
    end
    checks++;
    if (!counted && !uncounted)
      fail("TEST up on an edge: the states follow neither count");
    else
      $display("note: the edge that met TEST was %s", counted ? "counted" : "not counted");
  endtask

  // TEST falls in the state reached after a count, with the clock stopped, and
  // the flops must return to NORMAL at once and stay there while TCK runs.
  task automatic case_drop(int count, bit clock_stopped);
    state_t state = expected(count);
    string what = $sformatf("TEST down after %0d edges (%s, %s)", count, state.name(),
                            clock_stopped ? "no clock" : "clock running");
    reset();
    test = 1'b1;
    for (int edge_count = 1; edge_count <= count; edge_count++) begin
      clock_edge();
      clock_fall();
    end
    #(PERIOD / 2 - 1.0);
    check_state($sformatf("%s, before", what), state);
    if (clock_stopped) #(10 * PERIOD);
    test = 1'b0;
    #1.0 check_state(what, NORMAL);
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      clock_edge();
      check_state($sformatf("%s, %0d edges later", what, edge_count), NORMAL);
      clock_fall();
    end
  endtask

  // {lo_i, lo_ib, lo_q, lo_qb} after a count of DCLK edges with DEMOD high. LO_I is
  // high from edge 3 to edge 7 and LO_Q from edge 5 to edge 9, every eight edges.
  function automatic logic [3:0] lo_expected(int edges, bit invert);
    bit in_phase, quadrature;
    if (edges < 2) return 4'b0000;
    in_phase = ((edges + 5) % 8 < 4) ^ invert;
    quadrature = ((edges + 3) % 8 < 4) ^ invert;
    return {in_phase, !in_phase, quadrature, !quadrature};
  endfunction

  function automatic logic [3:0] lo_outputs();
    return {lo_i, lo_ib, lo_q, lo_qb};
  endfunction

  task automatic check_lo(string what, logic [3:0] expected);
    checks++;
    if (lo_outputs() !== expected)
      fail($sformatf("%s: {lo_i, lo_ib, lo_q, lo_qb} %b, expected %b", what, lo_outputs(),
                     expected));
  endtask

  task automatic dclk_edge();
    #(DPERIOD / 2) dclk = 1'b1;
    #(DPERIOD / 2 - 1.0);
  endtask

  task automatic dclk_fall();
    #1.0 dclk = 1'b0;
  endtask

  task automatic lo_reset();
    demod = 1'b0;
    pol = 1'b0;
    #(DPERIOD);
    check_lo("DEMOD low", 4'b0000);
  endtask

  // A switch pair is never closed on both sides at once, whatever DEMOD does
  always @(lo_i, lo_ib, lo_q, lo_qb) begin
    #0.001;
    checks++;
    if ((lo_i === 1'b1 && lo_ib === 1'b1) || (lo_q === 1'b1 && lo_qb === 1'b1))
      fail($sformatf("both sides of a channel closed: %b", lo_outputs()));
  end

  // POL high at edges pol_from to pol_until - 1, set at the fall before each. DEMOD
  // rises at a falling DCLK edge or, with late, 1 ns after a rising one, which is
  // then not counted. Each output must be high for four of the last eight edges
  // unless POL acted among them.
  task automatic lo_session(string what, int edges, bit late = 1'b0, int pol_from = 0,
                            int pol_until = 0);
    int highs[4] = '{0, 0, 0, 0};
    logic [3:0] now;
    bit invert;
    bit window_invert;
    bit steady = 1'b1;
    lo_reset();
    if (late) begin
      #(DPERIOD / 2) dclk = 1'b1;
      #1.0 demod = 1'b1;
      #(DPERIOD / 2 - 2.0);
      check_lo($sformatf("%s, that edge", what), 4'b0000);
      dclk_fall();
    end else begin
      demod = 1'b1;
    end
    for (int count = 1; count <= edges; count++) begin
      pol = count >= pol_from && count < pol_until;
      dclk_edge();
      invert = count >= 3 && count - 2 >= pol_from && count - 2 < pol_until;
      check_lo($sformatf("%s, %0d edges", what, count), lo_expected(count, invert));
      now = lo_outputs();
      if (count == edges - 7) window_invert = invert;
      if (count > edges - 8 && invert != window_invert) steady = 1'b0;
      if (count > edges - 8)
        for (int output_index = 0; output_index < 4; output_index++)
          highs[output_index] += int'(now[3-output_index] === 1'b1);
      dclk_fall();
    end
    if (edges >= 10 && steady)
      for (int output_index = 0; output_index < 4; output_index++) begin
        checks++;
        if (highs[output_index] != 4)
          fail($sformatf("%s: output %0d of {lo_i, lo_ib, lo_q, lo_qb} high for %0d of the last eight edges",
                         what, output_index, highs[output_index]));
      end
  endtask

  // DEMOD rises in the time step of a rising DCLK edge. As with TEST, the first LO
  // edge may come one DCLK period late, but then for the whole session.
  task automatic lo_on();
    bit counted = 1'b1;
    bit uncounted = 1'b1;
    lo_reset();
    #(DPERIOD / 2);
    dclk = 1'b1;
    demod <= 1'b1;
    #(DPERIOD / 2 - 1.0);
    check_lo("DEMOD up on an edge, that edge", 4'b0000);
    dclk_fall();
    for (int count = 1; count <= LO_EDGES; count++) begin
      dclk_edge();
      checks++;
      if (lo_outputs() !== lo_expected(count + 1, 1'b0)) counted = 1'b0;
      if (lo_outputs() !== lo_expected(count, 1'b0)) uncounted = 1'b0;
      dclk_fall();
    end
    checks++;
    if (!counted && !uncounted)
      fail("DEMOD up on an edge: LO_I rose neither on the third nor on the fourth edge");
    else
      $display("note: the DCLK edge that met DEMOD was %s", counted ? "counted" : "not counted");
  endtask

  // DEMOD falls after a count of edges, and the LOs must open at once and stay open.
  // The next session must start at the same phase as the first.
  task automatic lo_drop(int count, bit clock_stopped);
    string what = $sformatf("DEMOD down after %0d edges (%s)", count,
                            clock_stopped ? "no clock" : "clock running");
    lo_session($sformatf("%s, before", what), count);
    if (clock_stopped) #(10 * DPERIOD);
    demod = 1'b0;
    #1.0 check_lo(what, 4'b0000);
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      dclk_edge();
      check_lo($sformatf("%s, %0d edges later", what, edge_count), 4'b0000);
      dclk_fall();
    end
    lo_session($sformatf("%s, next session", what), 10);
  endtask

  // TEST starts unknown and falls after 1 ns, because an always_ff resets on the
  // falling edge only and a TEST held low from time 0 would leave the RTL at X.
  // DEMOD does the same.
  initial begin
    #1.0 test = 1'b0;
    demod = 1'b0;
    #(PERIOD - 1.0);
    check_state("power-up with TEST low", NORMAL);
    check_lo("power-up with DEMOD low", 4'b0000);

    case_before();
    case_after();
    case_on();
    for (int count = 0; count < DROP_COUNTS; count++) begin
      case_drop(count, 1'b1);
      case_drop(count, 1'b0);
    end

    // LO
    lo_session("DEMOD up before an edge", LO_EDGES);
    lo_session("DEMOD up after an edge", LO_EDGES, 1'b1);
    lo_on();
    lo_session("POL up and down while running", LO_EDGES + 8, 1'b0, 13, 24);
    lo_session("POL up before DEMOD", LO_EDGES, 1'b0, 1, LO_EDGES + 1);
    lo_session("POL up after an edge", LO_EDGES, 1'b1, 6, LO_EDGES + 1);
    for (int count = 0; count < LO_DROP_COUNTS; count++) begin
      lo_drop(count, 1'b1);
      lo_drop(count, 1'b0);
    end

    // both domains at once
    fork
      case_before();
      lo_session("DEMOD up while TCK runs", LO_EDGES, 1'b0, 9, 16);
    join

    #(PERIOD);
    $display("result failures = %0d checks = %0d", failures, checks);
    $finish;
  end

endmodule
