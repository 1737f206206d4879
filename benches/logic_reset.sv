`timescale 1ns / 1ps

module logic_reset;

  localparam int OUTPUT_BITS = 5 + 5 + 7 + 2 + 20 + 4 + 24 + 4 + 16 + 1 + 16 + 4 + 3;

  logic        wclk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  word = 8'h5a;
  logic [3:0]  up = 4'b0101;
  logic [3:0]  dn = 4'b0011;
  logic [3:0]  lateup = 4'b0001;
  logic [3:0]  latedn = 4'b1000;
  logic [5:0]  reg_addr = 6'h20;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;

  logic        pd_clr, pre, cal, qsel, track, oclk, lock_timeout, no_code, trained;
  logic [4:0]  cph;
  logic [6:0]  late;
  logic [3:0]  th_sign, tr_sign, offset_flag;
  logic [1:0]  boost;
  logic [19:0] th_code;
  logic [23:0] tr_code;
  logic [15:0] data, reg_rdata;

  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] unknown;
  int                       count;

  rx_logic dut (.*);

  assign outputs = {pd_clr, pre, cal, qsel, track, cph, late, boost, th_code, th_sign, tr_code,
                    tr_sign, data, oclk, reg_rdata, offset_flag, lock_timeout, no_code, trained};

  always #3.2 wclk = ~wclk;

  // a bit is unknown if it was x or z at any of the samples after reset
  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  initial begin
    unknown = '0;
    repeat (4) @(posedge wclk);
    #1 rst_n = 1'b1;
    repeat (4) begin
      @(posedge wclk);
      #1 sample();
      @(negedge wclk);
      #1 sample();
    end
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
