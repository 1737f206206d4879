module h1_search (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        settle,
  input  logic [9:0]        span,
  input  logic [3:0]        errors,
  input  logic              nonzero,
  input  logic [1:0]        reset_boost,
  input  logic signed [5:0] reset_h1,
  output logic              busy,
  output logic [1:0]        boost,
  output logic signed [5:0] h1,
  output logic [1:0]        best_boost,
  output logic signed [5:0] best_h1,
  output logic              no_code
);

  localparam logic signed [5:0] LOWEST  = -6'sd31;
  localparam logic signed [5:0] HIGHEST = 6'sd31;

  logic [7:0]        settle_count;
  logic [9:0]        words;
  logic              errored;
  logic              seen_ones;
  logic              error_free;
  logic signed [5:0] run_start;
  logic [6:0]        run_width;
  logic signed [5:0] boost_start;
  logic [6:0]        boost_width;
  logic [6:0]        best_width;
  logic              best_clipped;
  logic signed [5:0] run_start_next;
  logic [6:0]        run_width_next;
  logic signed [5:0] boost_start_next;
  logic [6:0]        boost_width_next;
  logic signed [6:0] boost_end;
  logic              low_clipped;
  logic              high_clipped;
  logic              clipped;

  // the self-synchronising checker passes a stream of zeros, so a code needs ones as well
  assign error_free = !errored && errors == 4'd0 && (seen_ones || nonzero);

  // longest error-free run of h1 codes at this boost, this code included
  always_comb begin
    if (error_free) begin
      run_start_next = run_width == 7'd0 ? h1 : run_start;
      run_width_next = run_width + 7'd1;
    end else begin
      run_start_next = run_start;
      run_width_next = '0;
    end
    if (run_width_next > boost_width) begin
      boost_start_next = run_start_next;
      boost_width_next = run_width_next;
    end else begin
      boost_start_next = boost_start;
      boost_width_next = boost_width;
    end
    boost_end    = 7'(boost_start_next) + 7'(boost_width_next) - 7'sd1;
    low_clipped  = boost_start_next == LOWEST;
    high_clipped = boost_end == 7'(HIGHEST);
    clipped      = low_clipped || high_clipped;
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      boost        <= '0;
      h1           <= '0;
      best_boost   <= '0;
      best_h1      <= '0;
      no_code      <= 1'b0;
      settle_count <= '0;
      words        <= '0;
      errored      <= 1'b0;
      seen_ones    <= 1'b0;
      run_start    <= '0;
      run_width    <= '0;
      boost_start  <= '0;
      boost_width  <= '0;
      best_width   <= '0;
      best_clipped <= 1'b0;
    end else if (start) begin
      busy         <= 1'b1;
      boost        <= 2'd0;
      h1           <= LOWEST;
      best_boost   <= reset_boost;
      best_h1      <= reset_h1;
      no_code      <= 1'b0;
      settle_count <= settle;
      words        <= '0;
      errored      <= 1'b0;
      seen_ones    <= 1'b0;
      run_width    <= '0;
      boost_width  <= '0;
      best_width   <= '0;
      best_clipped <= 1'b0;
    end else if (busy) begin
      if (settle_count != 8'd0) begin
        settle_count <= settle_count - 8'd1;
      end else if (words + 10'd1 < span) begin
        words     <= words + 10'd1;
        errored   <= errored || errors != 4'd0;
        seen_ones <= seen_ones || nonzero;
      end else begin
        // code scored
        words        <= '0;
        errored      <= 1'b0;
        seen_ones    <= 1'b0;
        settle_count <= settle;
        run_start    <= run_start_next;
        run_width    <= run_width_next;
        boost_start  <= boost_start_next;
        boost_width  <= boost_width_next;
        if (h1 != HIGHEST) begin
          h1 <= h1 + 6'sd1;
        end else begin
          // rank by the width seen, which a clipped range can only exceed. An unclipped range
          // wins a tie, because its middle is known, and then the lower boost code.
          if (boost_width_next != 7'd0
              && (best_width == 7'd0
                  || boost_width_next > best_width
                  || (boost_width_next == best_width && !clipped && best_clipped))) begin
            best_width   <= boost_width_next;
            best_clipped <= clipped;
            best_boost   <= boost;
            // the middle of a range is known only where the dac does not clip it, and the
            // unseen middle of a clipped one lies beyond its seen middle, towards the clipped end
            if (low_clipped && high_clipped)
              best_h1 <= '0;
            else if (low_clipped)
              best_h1 <= 6'(7'(LOWEST) + 7'(boost_width_next >> 2));
            else if (high_clipped)
              best_h1 <= 6'(7'(HIGHEST) - 7'(boost_width_next >> 2));
            else
              best_h1 <= 6'(7'(boost_start_next) + 7'((boost_width_next - 7'd1) >> 1));
          end
          run_width   <= '0;
          boost_width <= '0;
          h1          <= LOWEST;
          if (boost != 2'd3) begin
            boost <= boost + 2'd1;
          end else begin
            busy    <= 1'b0;
            no_code <= best_width == 7'd0 && boost_width_next == 7'd0;
          end
        end
      end
    end
  end

endmodule
