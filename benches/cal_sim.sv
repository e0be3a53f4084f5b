// Self-checking testbench of the calibration logic around the loop model.
`timescale 1ns / 100fs

module cal_sim;

  localparam real    PERIOD     = 390.625;           // ns, 2.56 MHz
  localparam integer SETTLE     = 64;
  localparam integer COUNT      = 8192;
  localparam integer STEP       = SETTLE + COUNT;
  localparam integer STEPS      = 7;
  localparam integer SEARCH     = STEPS * STEP;      // 57,792 falling edges
  localparam integer HALF       = 4096;
  localparam integer HOLD       = 64;                // cycles checked after done
  localparam integer PD_CYCLES  = 200;               // length of a power-down
  localparam integer PD_LATENCY = 2;                 // falling edges of cal's PD synchronizer
  localparam integer CHOP_LATENCY = 2;               // falling edges before a CHOP change acts
  localparam real    RESOLUTION = 2.0 * 600.0 / COUNT;  // mV, one count

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dout;
  logic       loop_dout;
  logic       pd = 1'b0;
  logic       chop = 1'b0;
  logic [5:0] trim;
  logic       short;
  logic       done;
  real        vin = 0.0;

  dsm_model loop (.clk(clk), .vin(vin), .short(short), .trim(trim), .chop(chop),
                 .dout(loop_dout));
  cal dut (.clk(clk), .rst_n(rst_n), .dout(dout), .pd(pd), .chop(chop), .trim(trim),
           .short(short), .done(done));

  // The modulator holds DOUT low while powered down.
  assign dout = loop_dout & ~pd;

  initial forever #(PERIOD / 2.0) clk = ~clk;

  // UNKNOWN OUTPUTS
  // The outputs may be X until reset is first asserted at time zero, and every clock edge after
  // that is checked. Each output is tested on its own, because Icarus 13 finds a concatenation
  // of known bits unknown.
  integer unknown_outputs = 0;
  logic   reset_seen = 1'b0;

  always @(posedge clk or negedge clk)
    if (reset_seen && ($isunknown(trim) || $isunknown(short) || $isunknown(done)))
      unknown_outputs++;

  // TRIM TABLE
  // The same plusargs as the model's, so the expected code comes from the table it uses.
  real    trim_mv [0:63];
  real    trim_lsb_mv = 0.5;
  string  trim_file;
  string  set_name = "ideal";
  integer table_fd, table_code, table_count;
  real    table_value;

  task automatic read_table();
    for (int code = 0; code < 64; code++)
      trim_mv[code] = (code - 32) * trim_lsb_mv;
    if ($value$plusargs("trim_table=%s", trim_file)) begin
      table_fd = $fopen(trim_file, "r");
      if (table_fd == 0) begin
        $display("error: no trim table %s", trim_file);
        $fatal(1);
      end
      for (int line = 0; line < 64; line++) begin
        table_count = $fscanf(table_fd, "%d %f\n", table_code, table_value);
        if (table_count != 2 || table_code < 0 || table_code > 63) begin
          $display("error: trim table %s, line %0d unread", trim_file, line + 1);
          $fatal(1);
        end
        trim_mv[table_code] = table_value;
      end
      $fclose(table_fd);
    end
  endtask

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  function automatic integer distance(input integer count);
    distance = (count < HALF) ? HALF - count : count - HALF;
  endfunction

  // FAILURE REPORTS
  // Each kind of failure counts once in a case, with its first occurrence printed.
  typedef enum integer {RESET_STATE, SEQUENCE, TRIAL, DECISION, NEAREST, HOLDING, POWER_DOWN,
                        CHOP_CHANGE, CHOP_CODE, KINDS} kind_t;

  integer failures = 0;
  string  case_name;
  bit     reported [0:KINDS-1];

  task automatic report(input kind_t kind, input string message);
    if (!reported[kind]) begin
      $display("FAIL %s %s: %s", set_name, case_name, message);
      failures++;
      reported[kind] = 1'b1;
    end
  endtask

  // RESET
  // Asserted a quarter period after a falling edge, and released a quarter period after a
  // rising edge, so the next falling edge is the first of the search.
  task automatic apply_reset();
    @(negedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #1;
    if (trim !== 6'd32 || short !== 1'b1 || done !== 1'b0)
      report(RESET_STATE, $sformatf("reset gave trim %0d, short %b, done %b", trim, short, done));
    repeat (4) @(posedge clk);
    if (trim !== 6'd32 || short !== 1'b1 || done !== 1'b0)
      report(RESET_STATE, $sformatf("held reset gave trim %0d, short %b, done %b", trim, short, done));
    #(PERIOD / 4.0);
    rst_n = 1'b1;
  endtask

  // POWER-DOWN
  // PD moves a quarter period after a falling edge. The logic acts on it at the third falling
  // edge, so the outputs are checked from the fourth rising edge of a power-down on. When PD
  // breaks a search, the new search starts at the third falling edge after PD falls.
  task automatic power_down(input logic [5:0] code_held, input bit short_held, input bit done_held);
    @(negedge clk);
    #(PERIOD / 4.0);
    pd = 1'b1;
    for (int rise = 1; rise <= PD_CYCLES; rise++) begin
      @(posedge clk);
      if (rise > PD_LATENCY + 1 &&
          (trim !== code_held || short !== short_held || done !== done_held))
        report(POWER_DOWN, $sformatf("rising edge %0d of a power-down: trim %0d, short %b, done %b",
                                     rise, trim, short, done));
    end
    @(negedge clk);
    #(PERIOD / 4.0);
    pd = 1'b0;
    repeat (PD_LATENCY) begin
      @(negedge clk);
      if (trim !== code_held || short !== short_held || done !== done_held)
        report(POWER_DOWN, $sformatf("as PD falls: trim %0d, short %b, done %b", trim, short, done));
    end
  endtask

  // CHOP CHANGE
  // CHOP moves a quarter period after a falling edge. It passes two synchronizer flops, and the
  // third falling edge starts the search again from its reset state, before or after done, so
  // the new search's first falling edge is the fourth.
  task automatic change_chop(input logic level);
    logic [5:0] code_before;
    logic       short_before, done_before;
    @(negedge clk);
    #(PERIOD / 4.0);
    chop         = level;
    code_before  = trim;
    short_before = short;
    done_before  = done;
    repeat (CHOP_LATENCY) begin
      @(negedge clk);
      #1;
      if (done_before && (trim !== code_before || short !== short_before || done !== done_before))
        report(CHOP_CHANGE, $sformatf("before CHOP acts: trim %0d, short %b, done %b", trim,
                                      short, done));
    end
    @(negedge clk);
    #1;
    if (trim !== 6'd32 || short !== 1'b1 || done !== 1'b0)
      report(CHOP_CHANGE, $sformatf("CHOP %b gave trim %0d, short %b, done %b, not a new search",
                                    level, trim, short, done));
  endtask

  // REFERENCE SEARCH
  // The bench counts DOUT at the same falling edges as the logic and repeats its decisions, so
  // every trial code and the final choice are known exactly.
  integer ones [0:STEPS-1];
  integer trials [0:STEPS-1];
  integer code, kept_ones;
  bit     kept;

  task automatic next_trial(input integer step);
    if (step < STEPS - 1 && ones[step] < HALF) begin
      code      = trials[step];
      kept_ones = ones[step];
      kept      = 1'b1;
    end
    if (step < STEPS - 2)
      trials[step + 1] = code | (1 << (4 - step));
    else if (step == STEPS - 2)
      trials[step + 1] = !kept ? 0 : ((code == 63) ? 63 : code + 1);
  endtask

  // Follows the search from release, and stops at falling edge abort_at when it is not 0.
  task automatic follow_search(input integer abort_at);
    integer step, position;
    code      = 0;
    kept_ones = 0;
    kept      = 1'b0;
    for (int k = 0; k < STEPS; k++) ones[k] = 0;
    trials[0] = 32;

    // Values are read before the edge updates them, so they are those the edge acts on.
    for (int edge_count = 1; edge_count <= SEARCH; edge_count++) begin
      @(negedge clk);
      if (edge_count == abort_at) return;
      step     = (edge_count - 1) / STEP;
      position = (edge_count - 1) % STEP + 1;
      if (short !== 1'b1 || done !== 1'b0)
        report(SEQUENCE, $sformatf("short %b, done %b at falling edge %0d of the search",
                                   short, done, edge_count));
      if (position > SETTLE) begin
        if (trim !== trials[step])
          report(TRIAL, $sformatf("step %0d counted at trim %0d, expected %0d", step + 1, trim,
                                  trials[step]));
        ones[step] += dout;
      end
      if (position == STEP) next_trial(step);
    end
  endtask

  // ONE SEARCH
  // Checks the search that follow_search has just followed against the offset that the loop
  // shows at the input: ota1's own offset with CHOP low, and only the choppers' residual with
  // CHOP high.
  integer nearest, final_code, below_code, above_code, below_ones, above_ones;
  bit     counts_tied, decided;
  real    residue, seen_mv;
  string  line;

  task automatic check_search(input string name);
    seen_mv = chop ? loop.chop_residual_uv * 1.0e-3 : loop.offset_mv;

    // done and short move together on the last falling edge
    @(posedge clk);
    if (done !== 1'b1 || short !== 1'b0)
      report(SEQUENCE, $sformatf("done %b, short %b after falling edge %0d", done, short, SEARCH));
    final_code = trim;

    // rounding candidates, code 1 from the sixth step when no bit was kept
    if (kept) begin
      below_code = code;
      below_ones = kept_ones;
      above_code = trials[STEPS - 1];
      above_ones = ones[STEPS - 1];
    end else begin
      below_code = 0;
      below_ones = ones[STEPS - 1];
      above_code = 1;
      above_ones = ones[STEPS - 2];
    end
    counts_tied = distance(above_ones) == distance(below_ones);

    // The nearer count wins, and a tie may go either way.
    if (distance(above_ones) < distance(below_ones))
      decided = final_code == above_code;
    else if (distance(above_ones) > distance(below_ones))
      decided = final_code == below_code;
    else
      decided = final_code == above_code || final_code == below_code;
    if (!decided)
      report(DECISION, $sformatf("trim %0d after counts of %0d at code %0d and %0d at code %0d",
                                 final_code, below_ones, below_code, above_ones, above_code));

    // A code whose residue lies within one count (0.146 mV) of the smallest is accepted, and so
    // is either rounding candidate when their counts tie. A count errs by up to about one count
    // (the integrators' states at the ends of its window), so the counts a quarter LSB either
    // side of a half-LSB point sometimes tie.
    nearest = 0;
    for (int c = 1; c < 64; c++)
      if (magnitude(seen_mv + trim_mv[c]) < magnitude(seen_mv + trim_mv[nearest]))
        nearest = c;
    residue = seen_mv + trim_mv[final_code];
    if (magnitude(residue) > magnitude(seen_mv + trim_mv[nearest]) + RESOLUTION &&
        !(counts_tied && (nearest == below_code || nearest == above_code) &&
          (final_code == below_code || final_code == above_code)))
      report(NEAREST, $sformatf("trim %0d leaves %+.3f mV, code %0d leaves %+.3f mV", final_code,
                                residue, nearest, seen_mv + trim_mv[nearest]));

    // trim holds after done
    repeat (HOLD) begin
      @(posedge clk);
      if (trim !== final_code[5:0] || done !== 1'b1 || short !== 1'b0)
        report(HOLDING, $sformatf("after done: trim %0d, done %b, short %b", trim, done, short));
    end

    line = $sformatf("%-9s %-16s offset %+8.3f mV  trim %2d  residue %+.3f mV  nearest %2d",
                     set_name, name, seen_mv, final_code, residue, nearest);
    line = {line, $sformatf("  counts %0d %0d", below_ones, above_ones)};
    if (counts_tied) line = {line, "  tied"};
    $display("%s", line);
  endtask

  // ONE CASE
  typedef enum integer {NONE, RESET_MIDWAY, PD_MIDWAY, PD_AFTER_DONE} interrupt_t;

  task automatic run_case(input string name, input real offset_mv, input interrupt_t interrupt,
                          input integer abort_at);
    case_name = name;
    for (int k = 0; k < KINDS; k++) reported[k] = 1'b0;
    loop.offset_mv = offset_mv;

    // search, broken by a reset or a power-down when asked
    apply_reset();
    if (interrupt == RESET_MIDWAY) begin
      follow_search(abort_at);
      apply_reset();
    end else if (interrupt == PD_MIDWAY) begin
      follow_search(abort_at);
      power_down(6'd32, 1'b1, 1'b0);
    end
    follow_search(0);
    check_search(name);

    // code kept through a later power-down
    if (interrupt == PD_AFTER_DONE) begin
      power_down(final_code[5:0], 1'b0, 1'b1);
      repeat (HOLD) begin
        @(posedge clk);
        if (trim !== final_code[5:0] || done !== 1'b1 || short !== 1'b0)
          report(HOLDING, $sformatf("after a power-down: trim %0d, done %b, short %b", trim, done,
                                    short));
      end
    end
  endtask

  // CHOP CASES
  // A search after each change of CHOP, each found code checked against the offset that the
  // chopped or plain loop shows. The codes found in the two states must differ by exactly what
  // the two offsets predict, since every offset here lies near the middle of a code.
  integer plain_code, plain_nearest, chopped_code, chopped_nearest;

  task automatic remember_plain();
    plain_code    = final_code;
    plain_nearest = nearest;
  endtask

  task automatic check_chopped();
    chopped_code    = final_code;
    chopped_nearest = nearest;
    if (chopped_code - plain_code != chopped_nearest - plain_nearest)
      report(CHOP_CODE, $sformatf("codes %0d plain and %0d chopped, the offsets give %0d and %0d",
                                  plain_code, chopped_code, plain_nearest, chopped_nearest));
  endtask

  // CHOP raised after done, then lowered after done.
  task automatic run_chop_after_done(input string name, input real offset_mv,
                                     input real residual_uv);
    case_name = name;
    for (int k = 0; k < KINDS; k++) reported[k] = 1'b0;
    loop.offset_mv        = offset_mv;
    loop.chop_residual_uv = residual_uv;
    chop                  = 1'b0;

    apply_reset();
    follow_search(0);
    check_search({name, "_low"});
    remember_plain();

    change_chop(1'b1);
    follow_search(0);
    check_search({name, "_high"});
    check_chopped();

    change_chop(1'b0);
    follow_search(0);
    check_search({name, "_back"});
    if (final_code != plain_code)
      report(CHOP_CODE, $sformatf("code %0d after CHOP fell, %0d before it rose", final_code,
                                  plain_code));
  endtask

  // CHOP high through reset. The synchronizer leaves reset low, so the search starts again at
  // the third falling edge and its first edge is the fourth.
  task automatic run_chop_from_reset(input string name, input real offset_mv,
                                     input real residual_uv);
    case_name = name;
    for (int k = 0; k < KINDS; k++) reported[k] = 1'b0;
    loop.offset_mv        = offset_mv;
    loop.chop_residual_uv = residual_uv;
    chop                  = 1'b1;

    apply_reset();
    repeat (CHOP_LATENCY + 1) @(negedge clk);
    #1;
    if (trim !== 6'd32 || short !== 1'b1 || done !== 1'b0)
      report(CHOP_CHANGE, $sformatf("CHOP high from reset gave trim %0d, short %b, done %b",
                                    trim, short, done));
    follow_search(0);
    check_search(name);
    chop = 1'b0;
  endtask

  // CHOP raised at falling edge rise_at of a plain search, then lowered at falling edge fall_at
  // of the chopped search. Each change starts the search again from the MSB.
  task automatic run_chop_midway(input string name, input real offset_mv, input real residual_uv,
                                 input integer rise_at, input integer fall_at);
    case_name = name;
    for (int k = 0; k < KINDS; k++) reported[k] = 1'b0;
    loop.offset_mv        = offset_mv;
    loop.chop_residual_uv = residual_uv;
    chop                  = 1'b0;

    apply_reset();
    follow_search(rise_at);
    change_chop(1'b1);
    follow_search(fall_at);
    change_chop(1'b0);
    follow_search(0);
    check_search({name, "_low"});
    remember_plain();

    change_chop(1'b1);
    follow_search(0);
    check_search({name, "_high"});
    check_chopped();
  endtask

  // Offsets a quarter step either side of the point midway between codes k and k + 1.
  task automatic run_half_pair(input integer k);
    real middle, step;
    middle = (trim_mv[k] + trim_mv[k + 1]) / 2.0;
    step   = trim_mv[k + 1] - trim_mv[k];
    run_case($sformatf("half_%0d_lower", k), -middle + step / 4.0, NONE, 0);
    run_case($sformatf("half_%0d_upper", k), -middle - step / 4.0, NONE, 0);
  endtask

  // CASES
  initial begin
    void'($value$plusargs("set=%s", set_name));
    void'($value$plusargs("trim_lsb_mv=%f", trim_lsb_mv));
    read_table();

    // Reset is asserted after a zero delay, once every process waits on its events, so the
    // logic's asynchronous reset sees the edge at time zero.
    #0;
    rst_n      = 1'b0;
    reset_seen = 1'b1;

    run_half_pair(0);
    run_half_pair(15);
    run_half_pair(62);
    run_case("past_code_0", -trim_mv[0] + 1.5, NONE, 0);
    run_case("past_code_63", -trim_mv[63] - 1.5, NONE, 0);
    run_case("spread_minus", -11.04, NONE, 0);

    // These depend little on the table's steps, so they run with the ideal table only.
    if (trim_file == "") begin
      run_case("zero", -trim_mv[32], NONE, 0);
      run_half_pair(32);
      run_case("reset_midway", -4.33, RESET_MIDWAY, 2 * STEP + SETTLE + COUNT / 2);

      // The later break leaves a kept code and counts behind, which the new search must clear.
      run_case("pd_midway", 6.61, PD_MIDWAY, 2 * STEP + SETTLE + COUNT / 2);
      run_case("pd_rounding", -9.18, PD_MIDWAY, 6 * STEP + SETTLE + 100);
      run_case("pd_after_done", 3.02, PD_AFTER_DONE, 0);

      // The residual is set far above its expected size so that the chopped code leaves
      // mid-scale.
      run_chop_after_done("chop_done", 3.02, -1020.0);
      run_chop_midway("chop_midway", -5.47, 0.0, 2 * STEP + SETTLE + COUNT / 2,
                      6 * STEP + SETTLE + 100);
      run_chop_from_reset("chop_from_reset", 4.4, 510.0);
    end

    $display("end of %s: failures %0d, unknown outputs %0d", set_name, failures, unknown_outputs);
    $finish(0);
  end

endmodule
