// Reset of oliphase_logic in a four-state simulator around the behavioural loop: every output known
// from reset on, and a cold start after a reset in the middle of the band search that locks again
`timescale 1ps/1fs

module logic_reset_tb;
  localparam int OUTPUTS = 9;
  localparam int LOCK_LIMIT = 4000;

  logic        ref_clk;
  logic        rst_n = 1'b1;
  logic        div_clk;
  logic [15:0] tdc_q;
  logic        tdc_lead;
  logic        tdc_sat;
  logic [3:0]  reg_addr = 4'h2;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [9:0]  dac_code;
  logic [3:0]  band;
  logic [4:0]  div_n;
  logic        settle;
  logic        ring_rst;
  logic        div_rst;
  logic        locked;
  logic        cal_fail;

  oliphase_logic dut (.*);
  loop_environment environment (.*);

  bit [OUTPUTS-1:0] unknown = '0;
  int               checks = 0;

  // Outputs are tested one by one, because Icarus 13 reports $isunknown of a concatenation of
  // known variables as true.
  task automatic check(input string when);
    bit [OUTPUTS-1:0] now;
    checks++;
    now = {$isunknown(reg_rdata), $isunknown(dac_code), $isunknown(band), $isunknown(div_n),
           $isunknown(settle), $isunknown(ring_rst), $isunknown(div_rst), $isunknown(locked),
           $isunknown(cal_fail)};
    if (now != 0)
      $display("unknown %s: reg_rdata %b dac_code %b band %b div_n %b settle %b ring_rst %b div_rst %b locked %b cal_fail %b",
               when, reg_rdata, dac_code, band, div_n, settle, ring_rst, div_rst, locked,
               cal_fail);
    unknown |= now;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = 4'h2;
  endtask

  initial begin
    int count;
    int lock_cycle;

    // Asynchronous assertion before any clock edge
    #100 rst_n = 1'b0;
    #1 check("as reset is asserted");
    repeat (4) begin
      @(negedge ref_clk);
      check("in reset");
    end

    // Release between edges, then idle, then a cold start
    #700 rst_n = 1'b1;
    repeat (8) begin
      @(negedge ref_clk);
      check("idle after reset");
    end
    write_register(4'h1, 16'd12);
    write_register(4'h0, 16'h0781);
    repeat (400) begin
      @(negedge ref_clk);
      check("cold start");
    end

    // Reset in the middle of the band search
    #300 rst_n = 1'b0;
    #1 check("asynchronous reset while running");
    @(negedge ref_clk);
    check("held in reset");
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge ref_clk);
      check("after the second reset");
    end

    // Enabled again, the loop must lock
    write_register(4'h1, 16'd12);
    write_register(4'h0, 16'h0781);
    lock_cycle = -1;
    for (int cycle = 0; cycle < LOCK_LIMIT && lock_cycle < 0; cycle++) begin
      @(negedge ref_clk);
      check("cold start after the second reset");
      if (locked === 1'b1) lock_cycle = cycle;
    end

    count = 0;
    for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
    $display("logic reset: %0d checks", checks);
    $display("lock after the second reset %0d", lock_cycle);
    $display("unknown outputs %0d", count);
    $finish;
  end
endmodule
