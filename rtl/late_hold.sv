module late_hold #(
  parameter logic [6:0] RESET_CODE = 7'd64
) (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       track,
  input  logic [6:0] start_code,
  input  logic [3:0] up,
  input  logic [3:0] dn,
  input  logic [3:0] lateup,
  input  logic [3:0] latedn,
  output logic [6:0] late
);

  localparam logic [7:0] WINDOW     = 8'd32;
  localparam logic [7:0] MOST       = 8'd24;
  localparam logic [4:0] FIRST_STEP = 5'd16;

  logic [3:0] qualified;
  logic [3:0] every_late;
  logic [3:0] none_late;
  logic [2:0] qualified_count;
  logic [2:0] every_count;
  logic [2:0] none_count;
  logic [7:0] reads;
  logic [7:0] every_reads;
  logic [7:0] none_reads;
  logic [4:0] step;
  logic       moved;
  logic       last_up;
  logic [4:0] up_step;
  logic [4:0] down_step;
  logic [7:0] raised;
  logic [7:0] lowered;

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

  // the step halves at each turn, from two coarse codes down to one fine code
  assign up_step   = (moved && !last_up && step != 5'd1) ? {1'b0, step[4:1]} : step;
  assign down_step = (moved && last_up && step != 5'd1) ? {1'b0, step[4:1]} : step;
  assign raised    = {1'b0, late} + {3'd0, up_step};
  assign lowered   = {1'b0, late} - {3'd0, down_step};

  // clk_late moves when three quarters of the qualified reads were late on both sides, or on neither
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      late        <= RESET_CODE;
      step        <= FIRST_STEP;
      moved       <= 1'b0;
      last_up     <= 1'b0;
      reads       <= '0;
      every_reads <= '0;
      none_reads  <= '0;
    end else if (!track) begin
      late        <= start_code;
      step        <= FIRST_STEP;
      moved       <= 1'b0;
      last_up     <= 1'b0;
      reads       <= '0;
      every_reads <= '0;
      none_reads  <= '0;
    end else if (reads >= WINDOW) begin
      if (every_reads > MOST && late != 7'd127) begin
        late    <= raised[7] ? 7'd127 : raised[6:0];
        step    <= up_step;
        moved   <= 1'b1;
        last_up <= 1'b1;
      end else if (none_reads > MOST && late != 7'd0) begin
        late    <= lowered[7] ? 7'd0 : lowered[6:0];
        step    <= down_step;
        moved   <= 1'b1;
        last_up <= 1'b0;
      end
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
