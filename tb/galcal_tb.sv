// Calibration sequencer testbench

`timescale 1ns / 1ps

module galcal_tb;

  localparam real CLOCK_NS = 40.0;
  localparam real STEP = 0.0058;
  localparam int SETTLE_CLOCKS = 128;
  localparam int BIT_CLOCKS = 40;
  localparam int START_LATENCY = 3;
  localparam int CAL_CLOCKS = START_LATENCY + SETTLE_CLOCKS + 8 * BIT_CLOCKS;
  localparam int TIMEOUT_CLOCKS = 2 * CAL_CLOCKS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic load = 1'b0;
  logic [7:0] trim_in = 8'h00;
  logic [3:0] code_in = 4'd0;
  logic cmp_model;
  logic cmp_forced = 1'b0;
  logic force_cmp = 1'b0;
  logic cmp;
  logic [7:0] trim;
  logic [3:0] code;
  logic calen, calrst, calint, calchp, done;

  int failures = 0;
  int checks = 0;
  const int offset_points[6] = '{-100, -37, 0, 5, 64, 126};
  const logic [7:0] load_values[4] = '{8'hA5, 8'h37, 8'h80, 8'h7F};

  assign cmp = force_cmp ? cmp_forced : cmp_model;

  galcal dut (.*);

  calrep_model #(
      .CLOCK_NS (CLOCK_NS),
      .TRIM_STEP(STEP)
  ) replica (
      .trim  (trim),
      .code  (code),
      .calen (calen),
      .calrst(calrst),
      .calint(calint),
      .calchp(calchp),
      .cmp   (cmp_model)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // record the control lines once a clock, mid-cycle
  logic [3:0] controls[$];
  logic recording = 1'b0;
  int code_misses = 0;

  always @(negedge clk) begin
    if (recording) controls.push_back({calen, calrst, calint, calchp});
    if (calen && code !== 4'd4) code_misses++;
  end

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("check %0s: pass (%0s)", name, detail);
    end else begin
      failures++;
      $display("check %0s: FAIL (%0s)", name, detail);
    end
  endtask

  function automatic logic signed [7:0] expected_trim(input real balance);
    for (int t = 127; t >= -128; t--) if (replica.gain(8'(t)) <= balance) return 8'(t);
    return -8'sd128;
  endfunction

  task automatic set_replica(input real balance, input real offset, input real skew_ns);
    replica.balance = balance;
    replica.offset  = offset;
    replica.skew_ns = skew_ns;
  endtask

  // Raise START for two clocks and wait for DONE.
  task automatic calibrate(output logic signed [7:0] result, output int clocks);
    @(negedge clk) start = 1'b1;
    clocks = 0;
    do begin
      @(posedge clk);
      #1 clocks++;
      if (clocks == 2) start = 1'b0;
    end while (!(done && clocks > START_LATENCY) && clocks < TIMEOUT_CLOCKS);
    result = trim;
  endtask

  task automatic calibrate_at(input string name, input real balance, input real offset,
                              input real skew_ns);
    logic signed [7:0] result;
    logic signed [7:0] expected;
    int clocks;
    set_replica(balance, offset, skew_ns);
    expected = expected_trim(balance);
    calibrate(result, clocks);
    check(name, result === expected && clocks == CAL_CLOCKS && !calen,
          $sformatf("balance %.4f, trim %0d, expected %0d, %0d clocks", balance, result,
                    expected, clocks));
  endtask

  // Build the expected control lines of one calibration.
  logic [3:0] lines[$];

  task automatic expected_controls();
    lines.delete();
    repeat (SETTLE_CLOCKS) lines.push_back(4'b1000);
    repeat (8) begin
      repeat (4) lines.push_back(4'b1100);
      repeat (8) lines.push_back(4'b1010);
      repeat (16) lines.push_back(4'b1011);
      repeat (8) lines.push_back(4'b1010);
      repeat (4) lines.push_back(4'b1000);
    end
  endtask

  // Drive CALCMP near its sampling edge during the first bit's wait.
  task automatic cmp_near_edge(input string name, input real rise_ns, input real fall_ns,
                               input logic signed [7:0] after_first, input logic signed [7:0] last);
    logic signed [7:0] first_trial;
    logic signed [7:0] result;
    realtime integration_end;
    int clocks;
    force_cmp  = 1'b1;
    cmp_forced = 1'b0;
    fork
      calibrate(result, clocks);
      begin
        @(negedge calint);
        integration_end = $realtime;
        #(rise_ns) cmp_forced = 1'b1;
        #(fall_ns - rise_ns) cmp_forced = 1'b0;
        @(posedge calrst);
        #1 first_trial = trim;
      end
    join
    check(name, first_trial === after_first && result === last,
          $sformatf("CALCMP high %.1f to %.1f ns after CALINT fell, trim %0d after the first bit, %0d at the end",
                    rise_ns, fall_ns, first_trial, result));
    force_cmp = 1'b0;
  endtask

  initial begin
    logic signed [7:0] result;
    int clocks;
    bit ok;
    int point;
    logic [7:0] value;

    set_replica(1.0, 0.0, 0.0);

    // apply reset
    repeat (3) @(negedge clk);
    check("reset state", trim === 8'h00 && !calen && !calrst && !calint && !calchp && !done
          && code === code_in, $sformatf("trim %0d, code %0d", $signed(trim), code));
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // sweep the balance over the whole range
    for (int t = -128; t <= 127; t++)
      calibrate_at($sformatf("balance half a step above t = %0d", t),
                   replica.gain(8'(t)) + 0.5 * STEP, 0.0, 0.0);

    // reach both ends and beyond
    calibrate_at("balance below every code", replica.gain(-8'sd128) - 0.5 * STEP, 0.0, 0.0);
    calibrate_at("balance above every code", replica.gain(8'sd127) + 3.0 * STEP, 0.0, 0.0);
    calibrate_at("balance just above t = -128", replica.gain(-8'sd128) + 0.1 * STEP, 0.0, 0.0);
    calibrate_at("balance just below t = 127", replica.gain(8'sd127) - 0.1 * STEP, 0.0, 0.0);

    // check the cycle counts and the + - - + chopping order
    set_replica(replica.gain(8'sd17) + 0.5 * STEP, 0.0, 0.0);
    controls.delete();
    recording = 1'b1;
    calibrate(result, clocks);
    recording = 1'b0;
    while (controls.size() > 0 && controls[0] == 4'b0000) void'(controls.pop_front());
    expected_controls();
    ok = controls.size() >= lines.size();
    for (int i = 0; ok && i < lines.size(); i++) ok = controls[i] === lines[i];
    check("cycle counts and chopping order", ok && result === 8'sd17,
          $sformatf("%0d clocks of CALEN, expected %0d, trim %0d", controls.size(),
                    lines.size(), result));

    // cancel the replica's offset and a skew of CALCHP
    // The balance sits a tenth of a step above the code, so a chopping order
    // that leaves 0.2 percent of the offset moves the result.
    foreach (offset_points[i]) begin
      point = offset_points[i];
      calibrate_at($sformatf("offset +40 percent, CALCHP 3 ns late, t = %0d", point),
                   replica.gain(8'(point)) + 0.1 * STEP, 0.4, 3.0);
      calibrate_at($sformatf("offset -40 percent, CALCHP 3 ns late, t = %0d", point),
                   replica.gain(8'(point)) + 0.1 * STEP, -0.4, 3.0);
    end

    // load a code while idle
    foreach (load_values[i]) begin
      value = load_values[i];
      @(negedge clk);
      trim_in = value;
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
      trim_in = 8'h00;
      check($sformatf("LOAD alone of %0d", $signed(value)), trim === value && !done && !calen,
            $sformatf("trim %0d, DONE %b", $signed(trim), done));
    end

    // start and load together
    set_replica(replica.gain(8'sd23) + 0.5 * STEP, 0.0, 0.0);
    @(negedge clk);
    trim_in = 8'hC0;
    load = 1'b1;
    start = 1'b1;
    @(negedge clk);
    load = 1'b0;
    start = 1'b0;
    @(posedge calen);
    #1 check("START with LOAD clears the trim", trim === 8'h00,
             $sformatf("trim %0d when CALEN rose", $signed(trim)));
    wait (done);
    #1 check("START with LOAD ends on the balance", trim === 8'sd23,
             $sformatf("trim %0d, expected 23", $signed(trim)));

    // hold LOAD and START together across the start
    set_replica(replica.gain(-8'sd88) + 0.5 * STEP, 0.0, 0.0);
    @(negedge clk);
    trim_in = 8'h5A;
    load = 1'b1;
    start = 1'b1;
    repeat (8) @(negedge clk);
    load = 1'b0;
    start = 1'b0;
    trim_in = 8'h00;
    wait (done);
    #1 check("START with LOAD held", trim === -8'sd88,
             $sformatf("trim %0d, expected -88", $signed(trim)));

    // ignore START and LOAD during a calibration
    set_replica(replica.gain(-8'sd51) + 0.5 * STEP, 0.0, 0.0);
    fork
      calibrate(result, clocks);
      begin
        repeat (200) @(negedge clk);
        start = 1'b1;
        trim_in = 8'h7F;
        load = 1'b1;
        repeat (10) @(negedge clk);
        load = 1'b0;
      end
    join
    check("START and LOAD during a calibration", result === -8'sd51 && clocks == CAL_CLOCKS,
          $sformatf("trim %0d, expected -51, %0d clocks", result, clocks));
    repeat (2 * CAL_CLOCKS) @(negedge clk);
    check("START held past the end starts nothing", !calen && done && trim === -8'sd51,
          $sformatf("CALEN %b, DONE %b, trim %0d", calen, done, $signed(trim)));
    start = 1'b0;

    // reset during a calibration
    set_replica(replica.gain(8'sd90) + 0.5 * STEP, 0.0, 0.0);
    @(negedge clk) start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    repeat (SETTLE_CLOCKS + 50) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check("RST_N during a calibration", trim === 8'h00 && !calen && !calrst && !calint
             && !calchp && !done && code === code_in,
             $sformatf("trim %0d, CALEN %b, CALINT %b, DONE %b", $signed(trim), calen, calint,
                       done));
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("idle after reset", !calen && trim === 8'h00, $sformatf("CALEN %b", calen));
    calibrate_at("calibration after reset", replica.gain(8'sd90) + 0.5 * STEP, 0.0, 0.0);

    // hold CODE at 4 during a calibration
    set_replica(replica.gain(-8'sd7) + 0.5 * STEP, 0.0, 0.0);
    code_in = 4'd9;
    code_misses = 0;
    fork
      calibrate(result, clocks);
      begin
        @(posedge calen);
        repeat (100) @(negedge clk);
        code_in = 4'd13;
      end
    join
    check("CODE during a calibration", code_misses == 0 && result === -8'sd7,
          $sformatf("%0d clocks with CODE not 4, trim %0d", code_misses, result));
    check("CODE after a calibration", code === 4'd13, $sformatf("code %0d", code));
    code_in = 4'd2;
    #1 check("CODE follows CODE_IN", code === 4'd2, $sformatf("code %0d", code));
    code_in = 4'd0;

    // sample CALCMP at the second clock after CALINT falls
    cmp_near_edge("CALCMP rises just before its sampling edge", 2.0 * CLOCK_NS - 0.2,
                  3.0 * CLOCK_NS, -8'sd64, -8'sd1);
    cmp_near_edge("CALCMP rises just after its sampling edge", 2.0 * CLOCK_NS + 0.2,
                  3.0 * CLOCK_NS, 8'sd64, 8'sd127);
    cmp_near_edge("CALCMP falls just after its sampling edge", 0.0, 2.0 * CLOCK_NS + 0.2,
                  -8'sd64, -8'sd1);
    cmp_near_edge("CALCMP falls just before its sampling edge", 0.0, 2.0 * CLOCK_NS - 0.2,
                  8'sd64, 8'sd127);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
