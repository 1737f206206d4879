module late_hold #(
  parameter logic [3:0] RESET_CODE = 4'd8
) (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       track,
  input  logic [3:0] start_code,
  input  logic [3:0] up,
  input  logic [3:0] dn,
  input  logic [3:0] lateup,
  input  logic [3:0] latedn,
  output logic [3:0] late
);

  localparam logic [7:0] WINDOW = 8'd64;
  localparam logic [7:0] MOST   = 8'd48;

  logic [3:0] qualified;
  logic [3:0] every_late;
  logic [3:0] none_late;
  logic [2:0] qualified_count;
  logic [2:0] every_count;
  logic [2:0] none_count;
  logic [7:0] reads;
  logic [7:0] every_reads;
  logic [7:0] none_reads;

  assign qualified  = up & dn;
  assign every_late = qualified & lateup & latedn;
  assign none_late  = qualified & ~lateup & ~latedn;

  always_comb begin
    qualified_count = '0;
    every_count     = '0;
    none_count      = '0;
    for (int i = 0; i < 4; i++) begin
      qualified_count = qualified_count + {2'd0, qualified[i]};
      every_count     = every_count + {2'd0, every_late[i]};
      none_count      = none_count + {2'd0, none_late[i]};
    end
  end

  // clk_late moves when three quarters of the qualified reads were late on both sides, or on neither
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      late        <= RESET_CODE;
      reads       <= '0;
      every_reads <= '0;
      none_reads  <= '0;
    end else if (!track) begin
      late        <= start_code;
      reads       <= '0;
      every_reads <= '0;
      none_reads  <= '0;
    end else if (reads >= WINDOW) begin
      if (every_reads > MOST && late != 4'd15)
        late <= late + 4'd1;
      else if (none_reads > MOST && late != 4'd0)
        late <= late - 4'd1;
      reads       <= '0;
      every_reads <= '0;
      none_reads  <= '0;
    end else begin
      reads       <= reads + {5'd0, qualified_count};
      every_reads <= every_reads + {5'd0, every_count};
      none_reads  <= none_reads + {5'd0, none_count};
    end
  end

endmodule
