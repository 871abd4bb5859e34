// Port control of the Weiro register file: input registers, port enables, standby and READY.
`timescale 1ns/1ps

module weiro_ctrl #(
    parameter int WAKE_CYCLES = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [3:0]  a_addr,
    input  logic        a_re,
    input  logic        a_we,
    input  logic [15:0] a_din,
    input  logic [3:0]  b_addr,
    input  logic        b_re,
    input  logic [3:0]  c_addr,
    input  logic        c_re,
    output logic [3:0]  a_addr_q,
    output logic        a_re_q,
    output logic        a_we_q,
    output logic [15:0] a_din_q,
    output logic [3:0]  b_addr_q,
    output logic        b_re_q,
    output logic [3:0]  c_addr_q,
    output logic        c_re_q,
    output logic        bias_off,
    output logic        ready
);

  localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

  logic                 standby_q;
  logic                 standby_reset;   // STANDBY pin as RST_N rose
  logic                 clocked;         // a clock edge since reset
  logic                 restart;
  logic [WAKE_BITS-1:0] wake_from;
  logic [WAKE_BITS-1:0] wake;
  logic                 accept;

  // A reset released with the STANDBY pin high keeps the bias off until the
  // first clock, even with the clock stopped, and that clock counts as the
  // first after standby. A reset released with STANDBY low has had the bias on.
  always_latch
    if (!rst_n) standby_reset <= standby;

  assign restart   = !clocked && standby_reset;
  assign wake_from = restart ? '0 : wake;

  // READY rises at the clock that completes the wake count, and accesses
  // presented at that same clock are taken
  assign accept = !standby && (wake_from >= WAKE_BITS'(WAKE_CYCLES - 1));

  // bias stays off through a reset asserted while the STANDBY pin is high
  assign bias_off = rst_n ? (clocked ? standby_q : standby_reset) : standby;

  // STANDBY AND WAKE COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby_q <= 1'b0;
      clocked   <= 1'b0;
      wake      <= WAKE_BITS'(WAKE_CYCLES);
      ready     <= 1'b0;
    end else begin
      standby_q <= standby;
      clocked   <= 1'b1;
      ready     <= accept;
      if (standby)
        wake <= '0;
      else if (wake_from != WAKE_BITS'(WAKE_CYCLES))
        wake <= wake_from + 1'b1;
    end
  end

  // PORT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_addr_q <= '0;
      a_re_q   <= 1'b0;
      a_we_q   <= 1'b0;
      a_din_q  <= '0;
      b_addr_q <= '0;
      b_re_q   <= 1'b0;
      c_addr_q <= '0;
      c_re_q   <= 1'b0;
    end else begin
      a_addr_q <= a_addr;
      a_din_q  <= a_din;
      b_addr_q <= b_addr;
      c_addr_q <= c_addr;
      a_re_q   <= accept && a_re;
      a_we_q   <= accept && a_we;
      b_re_q   <= accept && b_re;
      c_re_q   <= accept && c_re;
    end
  end

endmodule
