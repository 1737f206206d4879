module parameters #(
  parameter logic [4:0] RESET_CPH = 5'd16
) ();
  localparam logic [15:0] RESET_WORDS = 16'd32768;
  localparam logic [7:0]  MASK        = 8'hff;
  localparam logic [3:0]  TWICE       = 4'd1;
  localparam logic [3:0]  TWICE       = 4'd2;
endmodule
