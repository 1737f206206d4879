module reg_block #(
  parameter logic [15:0] RESET_WORDS = 16'd32768
) (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic [15:0] reset_words,
  output logic [15:0] offset_words,
  output logic [15:0] lock_timeout_words,
  output logic [7:0]  lock_words,
  output logic [7:0]  search_settle,
  output logic [9:0]  search_words,
  output logic [3:0]  vote_settle,
  output logic [3:0]  balance_tolerance,
  output logic [15:0] boost_override,
  output logic [15:0] h1_override,
  output logic [3:0][15:0] trim_override,
  output logic [15:0] cph_override,
  output logic [15:0] qsel_override,
  output logic [15:0] late_override,
  output logic [6:0]  late_start,

  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        trained,
  input  logic [3:0]  offset_flag,
  input  logic        lock_timeout,
  input  logic        no_code,
  input  logic [1:0]  boost,
  input  logic [5:0]  h1,
  input  logic [3:0][6:0] trim,
  input  logic [5:0]  cph,
  input  logic        qsel,
  input  logic [6:0]  late,
  input  logic [3:0]  errors,
  input  logic [7:0]  lock_attempts
);

  logic [15:0] error_count;
  logic [16:0] error_sum;

  assign error_sum = {1'b0, error_count} + {13'd0, errors};

  // writable registers
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      reset_words        <= RESET_WORDS;
      offset_words       <= 16'd4000;
      lock_timeout_words <= 16'd4096;
      lock_words         <= 8'd16;
      search_settle      <= 8'd16;
      search_words       <= 10'd128;
      vote_settle        <= 4'd4;
      balance_tolerance  <= 4'd2;
      boost_override     <= '0;
      h1_override        <= '0;
      trim_override[0]   <= '0;
      trim_override[1]   <= '0;
      trim_override[2]   <= '0;
      trim_override[3]   <= '0;
      cph_override       <= '0;
      qsel_override      <= '0;
      late_override      <= '0;
      late_start         <= 7'd64;
    end else if (reg_we) begin
      case (reg_addr)
        6'h00: reset_words        <= reg_wdata;
        6'h01: offset_words       <= reg_wdata;
        6'h02: lock_timeout_words <= reg_wdata;
        6'h03: lock_words         <= reg_wdata[7:0];
        6'h04: search_settle      <= reg_wdata[7:0];
        6'h05: search_words       <= reg_wdata[9:0];
        6'h06: vote_settle        <= reg_wdata[3:0];
        6'h07: balance_tolerance  <= reg_wdata[3:0];
        6'h08: boost_override     <= reg_wdata & 16'h8003;
        6'h09: h1_override        <= reg_wdata & 16'h803f;
        6'h0a: trim_override[0]   <= reg_wdata & 16'h807f;
        6'h0b: trim_override[1]   <= reg_wdata & 16'h807f;
        6'h0c: trim_override[2]   <= reg_wdata & 16'h807f;
        6'h0d: trim_override[3]   <= reg_wdata & 16'h807f;
        6'h0e: cph_override       <= reg_wdata & 16'h803f;
        6'h0f: qsel_override      <= reg_wdata & 16'h8001;
        6'h10: late_override      <= reg_wdata & 16'h807f;
        6'h11: late_start         <= reg_wdata[6:0];
        default: ;
      endcase
    end
  end

  // error count, saturating, cleared by a write to its address
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      error_count <= '0;
    else if (reg_we && reg_addr == 6'h2a)
      error_count <= '0;
    else if (state == 3'd4)
      error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        6'h00: reg_rdata <= reset_words;
        6'h01: reg_rdata <= offset_words;
        6'h02: reg_rdata <= lock_timeout_words;
        6'h03: reg_rdata <= {8'd0, lock_words};
        6'h04: reg_rdata <= {8'd0, search_settle};
        6'h05: reg_rdata <= {6'd0, search_words};
        6'h06: reg_rdata <= {12'd0, vote_settle};
        6'h07: reg_rdata <= {12'd0, balance_tolerance};
        6'h08: reg_rdata <= boost_override;
        6'h09: reg_rdata <= h1_override;
        6'h0a: reg_rdata <= trim_override[0];
        6'h0b: reg_rdata <= trim_override[1];
        6'h0c: reg_rdata <= trim_override[2];
        6'h0d: reg_rdata <= trim_override[3];
        6'h0e: reg_rdata <= cph_override;
        6'h0f: reg_rdata <= qsel_override;
        6'h10: reg_rdata <= late_override;
        6'h11: reg_rdata <= {9'd0, late_start};
        6'h20: reg_rdata <= {5'd0, no_code, lock_timeout, offset_flag, trained, locked, state};
        6'h21: reg_rdata <= {14'd0, boost};
        6'h22: reg_rdata <= {10'd0, h1};
        6'h23: reg_rdata <= {9'd0, trim[0]};
        6'h24: reg_rdata <= {9'd0, trim[1]};
        6'h25: reg_rdata <= {9'd0, trim[2]};
        6'h26: reg_rdata <= {9'd0, trim[3]};
        6'h27: reg_rdata <= {10'd0, cph};
        6'h28: reg_rdata <= {15'd0, qsel};
        6'h29: reg_rdata <= {9'd0, late};
        6'h2a: reg_rdata <= error_count;
        6'h2b: reg_rdata <= {8'd0, lock_attempts};
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule
