// Start-up trim search of one part: the calibration logic around the loop model.
`timescale 1ns / 100fs

module trim_tb;

  localparam real    TCLK  = 390.625;   // ns
  localparam integer LIMIT = 60000;     // cycles allowed for the search

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout;
  logic [5:0] trim;
  logic       short;
  logic       done;
  logic       chop = 1'b0;   // the search with CHOP high is covered by cal_sim
  integer     cycle;
  integer     trace;
  integer     ones = 0;
  integer     trial;

  dsm_model loop (.clk(clk), .vin(0.0), .short(short), .trim(trim), .chop(chop), .dout(dout));
  cal search (.clk(clk), .rst_n(rst_n), .dout(dout), .pd(1'b0), .chop(chop), .trim(trim),
             .short(short), .done(done));

  initial begin
    repeat (4) begin
      #(TCLK / 2.0) clk = 1'b1;
      #(TCLK / 2.0) clk = 1'b0;
    end

    // Each step waits 64 cycles and counts the next 8192; the trace holds each step's trial
    // code and count, read from the ports.
    trace = $fopen("trace.txt", "w");
    // Reset is released with the first rising edge, away from the falling edges that the
    // logic moves on. Ports are read 1 ns after each falling edge, once the logic has moved.
    for (cycle = 1; cycle <= LIMIT && !done; cycle++) begin
      #(TCLK / 2.0 - 1.0) clk = 1'b1;
      rst_n = 1'b1;
      #(TCLK / 2.0) clk = 1'b0;
      #1.0;
      if ((cycle - 1) % 8256 == 100) trial = trim;
      if ((cycle - 1) % 8256 >= 64) ones += dout;
      if (cycle % 8256 == 0) begin
        $fdisplay(trace, "%0d %0d %0d", cycle / 8256, trial, ones);
        ones = 0;
      end
    end
    $fclose(trace);
    if (!done) begin
      $display("error: no done after %0d cycles", LIMIT);
      $fatal(1);
    end
    $display("code = %0d", trim);
    $display("cycles = %0d", cycle - 1);
    $finish;
  end

endmodule
