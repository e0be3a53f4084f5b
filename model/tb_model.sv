// Open-loop runs of the modulator model: a sine for the spectrum, or a DC input.
`timescale 1ns / 100fs

module tb_model;

  localparam real PI = 3.14159265358979;

  real    tclk      = 390.625;   // ns
  real    amplitude = 0.0;       // sine peak, differential, V
  real    frequency = 1.0e3;     // Hz
  real    dc        = 0.0;       // DC input, differential, V
  integer cycles    = 256;
  integer skip      = 0;         // cycles run before the record starts
  integer first     = 33;        // ones are counted over cycles first to last, from 1
  integer last      = 224;
  integer trim_code = 32;
  integer chop_mode = 0;         // CHOP held at this level from the first cycle
  string  bits_file;

  logic       clk = 1'b0;
  logic       short = 1'b0;
  logic [5:0] trim;
  logic       chop;
  logic       dout;
  real        vin;

  dsm_model loop (.clk(clk), .vin(vin), .short(short), .trim(trim), .chop(chop),
                  .dout(dout));

  integer fd = 0;
  integer ones = 0;
  integer cycle;

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("last=%d", last));
    void'($value$plusargs("trim_code=%d", trim_code));
    void'($value$plusargs("chop=%d", chop_mode));
    trim = trim_code[5:0];
    chop = (chop_mode != 0);
    if ($value$plusargs("bits=%s", bits_file)) begin
      fd = $fopen(bits_file, "w");
      if (fd == 0) begin
        $display("error: cannot write %s", bits_file);
        $fatal(1);
      end
    end

    // The input of cycle k is taken as it stands at that cycle's rising edge. The record's
    // first bit is the decision of cycle skip + 1, whose input sample sits at phase zero.
    for (cycle = 1; cycle <= skip + cycles; cycle++) begin
      vin = dc + amplitude * $sin(2.0 * PI * frequency * (cycle - skip - 1) * tclk * 1.0e-9);
      #(tclk / 2.0) clk = 1'b1;
      #(tclk / 2.0) clk = 1'b0;
      if (cycle > skip) begin
        if (fd != 0) $fwrite(fd, "%0d", dout);
        if (cycle - skip >= first && cycle - skip <= last) ones += dout;
        if (fd != 0 && (cycle - skip) % 64 == 0) $fwrite(fd, "\n");
      end
    end
    if (fd != 0) $fclose(fd);

    $display("ones_dc = %.6f", ones * 1.0 / (last - first + 1));
    $display("int1_peak_v = %.6f", loop.v1_peak);
    $display("int2_peak_v = %.6f", loop.v2_peak);
    $finish;
  end

endmodule
