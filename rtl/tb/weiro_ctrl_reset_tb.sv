// Reset test of the port control: every output must be known from reset on.
`timescale 1ns/1ps

module weiro_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        standby = 1'b0;
  logic [3:0]  a_addr, b_addr, c_addr;
  logic        a_re, a_we, b_re, c_re;
  logic [15:0] a_din;
  logic [3:0]  a_addr_q, b_addr_q, c_addr_q;
  logic        a_re_q, a_we_q, b_re_q, c_re_q, bias_off, ready;
  logic [15:0] a_din_q;

  int unknown_outputs = 0;
  int wake_cycles = 0;
  int reset_wake_failures = 0;
  int seed = 7;
  bit checking = 1'b0;
  bit clock_run = 1'b1;

  weiro_ctrl dut (.*);

  always #5 if (clock_run) clk = ~clk;

  // READY and the bias on at the first clock after a reset
  task automatic expect_ready_first_clock(string name);
    @(posedge clk) #1 if (ready !== 1'b1 || bias_off !== 1'b0) begin
      reset_wake_failures++;
      $display("%s: READY not at the first clock", name);
    end
  endtask

  // standby with the clock stopped high, then RST_N asserted
  task automatic stop_in_standby();
    @(posedge clk) #1 standby = 1'b1;
    repeat (3) @(posedge clk);
    #1 clock_run = 1'b0;
    #100 rst_n = 1'b0;
  endtask

  function automatic bit has_unknown();
    // reduction XOR is unknown when any bit is, and Icarus 13 misreports $isunknown here
    return (^{a_addr_q, a_re_q, a_we_q, a_din_q, b_addr_q, b_re_q,
              c_addr_q, c_re_q, bias_off, ready}) === 1'bx;
  endfunction

  task automatic random_inputs();
    a_addr = $random(seed);
    b_addr = $random(seed);
    c_addr = $random(seed);
    a_din  = $random(seed);
    {a_re, a_we, b_re, c_re} = $random(seed);
  endtask

  // clocks from the fall of STANDBY to READY, which must be the full wake count
  task automatic check_wake(input string name);
    int clocks = 0;
    while (!ready && clocks < 1000) begin
      @(posedge clk) #1 clocks++;
    end
    if (clocks < dut.WAKE_CYCLES || !ready) begin
      reset_wake_failures++;
      $display("%s: READY after %0d clocks", name, clocks);
    end
  endtask

  // count every sampled cycle with an unknown output, from the reset edge on
  always @(negedge clk)
    if (checking && has_unknown()) unknown_outputs++;


  initial begin
    {a_addr, b_addr, c_addr, a_din, a_re, a_we, b_re, c_re} = 'x;

    // RESET WITH UNKNOWN DATA INPUTS
    #12 rst_n = 1'b0;
    #1 checking = 1'b1;
    if (has_unknown()) unknown_outputs++;
    #30 random_inputs();
    #20 rst_n = 1'b1;

    // NORMAL CYCLES
    repeat (40) @(posedge clk) #1 random_inputs();

    // STANDBY AND WAKE COUNT
    @(posedge clk) #1 standby = 1'b1;
    repeat (5) @(posedge clk);
    #1 standby = 1'b0;
    while (!ready && wake_cycles < 1000) begin
      @(posedge clk) #1 wake_cycles++;
    end

    // RESET IN STANDBY
    standby = 1'b1;
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b0;
    #1 if (has_unknown() || bias_off !== 1'b1) unknown_outputs++;
    #1000 rst_n = 1'b1;

    // STANDBY FALLS AFTER THE RESET, CLOCK RUNNING
    repeat (4) @(posedge clk);
    #1 if (ready) reset_wake_failures++;
    standby = 1'b0;
    check_wake("reset in standby, clock running");

    // STANDBY FALLS AFTER THE RESET, CLOCK STOPPED HIGH
    stop_in_standby();
    #1000 rst_n = 1'b1;
    #100 if (bias_off !== 1'b1 || ready) reset_wake_failures++;
    standby = 1'b0;
    #100 clock_run = 1'b1;
    check_wake("reset in standby, clock stopped");

    // STANDBY FALLS DURING THE RESET, CLOCK STOPPED HIGH
    stop_in_standby();
    #50 standby = 1'b0;
    #950 rst_n = 1'b1;
    #100 clock_run = 1'b1;
    expect_ready_first_clock("standby left during reset");

    // RESET WITH THE BIAS ON
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b0;
    #1 if (ready !== 1'b0 || bias_off !== 1'b0) reset_wake_failures++;
    #30 rst_n = 1'b1;
    expect_ready_first_clock("reset with the bias on");

    repeat (4) @(posedge clk);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wake_cycles = %0d", wake_cycles);
    $display("reset_wake_failures = %0d", reset_wake_failures);
    $finish;
  end

endmodule
