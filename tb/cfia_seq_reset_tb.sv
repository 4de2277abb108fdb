// Reset test of cfia_seq: no output may be X or Z once TEST and DEMOD are low
`timescale 1ns / 1ps

module cfia_seq_reset_tb;

  localparam real PERIOD = 100.0;
  localparam real DPERIOD = 125.0;
  localparam int COUNTS = 9;
  localparam int LO_COUNTS = 12;

  logic test = 1'b1;
  logic tck = 1'b0;
  logic demod = 1'b1;
  logic dclk = 1'b0;
  logic pol = 1'b0;
  wire pad_req, tone_req, short_req;
  wire lo_i, lo_ib, lo_q, lo_qb;
  int unknown_outputs = 0;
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

  task automatic check_outputs(string what, string names, logic [3:0] outputs, int count);
    string value = "";
    for (int bit_index = count - 1; bit_index >= 0; bit_index--)
      value = {value, $sformatf("%b", outputs[bit_index])};
    checks++;
    for (int bit_index = 0; bit_index < count; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.3f ns: %s: %s = %s", $realtime, what, names, value);
      end
    end
  endtask

  task automatic check_requests(string what);
    check_outputs(what, "{pad_req, tone_req, short_req}", {1'b0, pad_req, tone_req, short_req}, 3);
  endtask

  task automatic check_lo(string what);
    check_outputs(what, "{lo_i, lo_ib, lo_q, lo_qb}", {lo_i, lo_ib, lo_q, lo_qb}, 4);
  endtask

  task automatic check_known(string what);
    check_requests(what);
    check_lo(what);
  endtask

  task automatic clock_edges(int count);
    repeat (count) begin
      #(PERIOD / 2) tck = 1'b1;
      #(PERIOD / 2) tck = 1'b0;
    end
  endtask

  task automatic dclk_edges(int count);
    repeat (count) begin
      #(DPERIOD / 2) dclk = 1'b1;
      #(DPERIOD / 2) dclk = 1'b0;
    end
  endtask

  // The flops start unknown with TEST and DEMOD high, and both clocks run before the
  // first reset so that nothing but TEST or DEMOD can clear them. Each reset alone
  // must clear the outputs of its own domain.
  initial begin
    fork
      clock_edges(4);
      dclk_edges(4);
    join
    test = 1'b0;
    #1.0 check_requests("first reset of TEST");
    clock_edges(2);
    check_requests("first reset of TEST, 2 edges later");
    demod = 1'b0;
    #1.0 check_lo("first reset of DEMOD");
    dclk_edges(2);
    check_known("first reset of DEMOD, 2 edges later");

    for (int count = 0; count < COUNTS; count++) begin
      test = 1'b1;
      clock_edges(count);
      #(PERIOD / 2);
      test = 1'b0;
      #1.0 check_known($sformatf("TEST down after %0d edges", count));
      clock_edges(2);
      check_known($sformatf("TEST down after %0d edges, 2 edges later", count));
    end

    for (int count = 0; count < LO_COUNTS; count++) begin
      pol = count % 2;
      demod = 1'b1;
      dclk_edges(count);
      #(DPERIOD / 2);
      demod = 1'b0;
      #1.0 check_known($sformatf("DEMOD down after %0d edges", count));
      dclk_edges(2);
      check_known($sformatf("DEMOD down after %0d edges, 2 edges later", count));
    end

    $display("result unknown_outputs = %0d checks = %0d", unknown_outputs, checks);
    $finish;
  end

endmodule
