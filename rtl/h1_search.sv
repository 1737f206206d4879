module h1_search (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        settle,
  input  logic [9:0]        span,
  input  logic [3:0]        errors,
  input  logic              nonzero,
  input  logic [3:0]        up,
  input  logic [3:0]        dn,
  input  logic [3:0]        lateup,
  input  logic [3:0]        latedn,
  input  logic [1:0]        reset_boost,
  input  logic signed [5:0] reset_h1,
  output logic              busy,
  output logic [1:0]        boost,
  output logic signed [5:0] h1,
  output logic [6:0]        late,
  output logic [1:0]        best_boost,
  output logic signed [5:0] best_h1,
  output logic              no_code
);

  localparam logic signed [5:0] LOWEST  = -6'sd31;
  localparam logic signed [5:0] HIGHEST = 6'sd31;

  // late code first at the reset codes, then a scan of the reset boost, the late code again at
  // the code that scan placed, and last the scan of every boost code that sets the result
  typedef enum logic [1:0] {LATE_FIRST, SCAN_RESET, LATE_SECOND, SCAN_ALL} step_t;

  step_t             step;
  logic [7:0]        settle_count;
  logic [9:0]        words;
  logic              errored;
  logic              seen_ones;
  logic              error_free;

  // flags of the selected slicers in this read
  logic [2:0]        fired_read;
  logic [3:0]        late_read;
  logic signed [3:0] balance_read;

  // sums over the scored words of one code
  logic [11:0]       fired_sum;
  logic [12:0]       late_sum;
  logic signed [12:0] balance_sum;
  logic [11:0]       fired_total;
  logic [12:0]       late_total;
  logic signed [12:0] balance_total;

  logic [6:0]        late_low;
  logic [6:0]        late_high;
  logic [6:0]        late_low_next;
  logic [6:0]        late_high_next;

  // longest error-free run at this boost, and the late counts that rank and place it
  logic signed [5:0] run_start;
  logic [6:0]        run_width;
  logic [6:0]        run_below;
  logic [6:0]        run_above;
  logic [12:0]       run_least;
  logic [6:0]        run_open;
  logic signed [5:0] boost_start;
  logic [6:0]        boost_width;
  logic [6:0]        boost_below;
  logic [6:0]        boost_above;
  logic [12:0]       boost_least;
  logic [6:0]        boost_open;
  logic [18:0]       boost_sum;

  logic signed [5:0] run_start_next;
  logic [6:0]        run_width_next;
  logic [6:0]        run_below_next;
  logic [6:0]        run_above_next;
  logic [12:0]       run_least_next;
  logic [6:0]        run_open_next;
  logic signed [5:0] boost_start_next;
  logic [6:0]        boost_width_next;
  logic [6:0]        boost_below_next;
  logic [6:0]        boost_above_next;
  logic [12:0]       boost_least_next;
  logic [6:0]        boost_open_next;
  logic [18:0]       boost_sum_next;
  logic [6:0]        balanced;
  logic signed [5:0] placed;

  logic              found;
  logic [12:0]       best_least;
  logic [6:0]        best_open;
  logic [18:0]       best_sum;
  logic              better;

  // the self-synchronising checker passes a stream of zeros, so a code needs ones as well
  assign error_free = !errored && errors == 4'd0 && (seen_ones || nonzero);

  // late ones of a p slicer and late zeros of an m slicer both say the code is too high
  always_comb begin
    fired_read   = '0;
    late_read    = '0;
    balance_read = '0;
    for (int i = 0; i < 4; i++) begin
      fired_read = fired_read + {2'd0, up[i] | dn[i]};
      late_read  = late_read + {3'd0, lateup[i]} + {3'd0, latedn[i]};
      if (i % 2 == 0)
        balance_read = balance_read + 4'(signed'({1'b0, lateup[i]})) - 4'(signed'({1'b0, latedn[i]}));
      else
        balance_read = balance_read + 4'(signed'({1'b0, latedn[i]})) - 4'(signed'({1'b0, lateup[i]}));
    end
    fired_total   = fired_sum + {9'd0, fired_read};
    late_total    = late_sum + {9'd0, late_read};
    balance_total = balance_sum + 13'(balance_read);
  end

  // late code by bisection: late flags a quarter of the reads with a decision, which puts
  // clk_late just inside the smallest overdrives of the code being measured
  always_comb begin
    if ({late_total, 2'b00} >= {3'd0, fired_total}) begin
      late_low_next  = late + 7'd1;
      late_high_next = late_high;
    end else begin
      late_low_next  = late_low;
      late_high_next = late;
    end
  end

  always_comb begin
    if (error_free) begin
      run_start_next = run_width == 7'd0 ? h1 : run_start;
      run_width_next = run_width + 7'd1;
      run_below_next = (run_width == 7'd0 ? 7'd0 : run_below) + {6'd0, balance_total < 0};
      run_above_next = (run_width == 7'd0 ? 7'd0 : run_above) + {6'd0, balance_total > 0};
      run_least_next = run_width == 7'd0 || late_total < run_least ? late_total : run_least;
      run_open_next  = (run_width == 7'd0 ? 7'd0 : run_open) + {6'd0, late_total == 13'd0};
    end else begin
      run_start_next = run_start;
      run_width_next = '0;
      run_below_next = '0;
      run_above_next = '0;
      run_least_next = '0;
      run_open_next  = '0;
    end
    if (run_width_next > boost_width) begin
      boost_start_next = run_start_next;
      boost_width_next = run_width_next;
      boost_below_next = run_below_next;
      boost_above_next = run_above_next;
      boost_least_next = run_least_next;
      boost_open_next  = run_open_next;
    end else begin
      boost_start_next = boost_start;
      boost_width_next = boost_width;
      boost_below_next = boost_below;
      boost_above_next = boost_above;
      boost_least_next = boost_least;
      boost_open_next  = boost_open;
    end
    boost_sum_next = boost_sum + {6'd0, late_total};

    // h1 where late ones and late zeros balance: past the codes that are too low, then the
    // middle of the balanced ones, and the run's end when every code is too low
    balanced = boost_width_next - boost_below_next - boost_above_next;
    if (boost_below_next == boost_width_next)
      placed = 6'(7'(boost_start_next) + 7'(boost_width_next) - 7'sd1);
    else if (balanced == 7'd0)
      placed = 6'(7'(boost_start_next) + 7'(boost_below_next));
    else
      placed = 6'(7'(boost_start_next) + 7'(boost_below_next) + 7'((balanced - 7'd1) >> 1));

    // fewer late decisions at the run's best code is a wider eye. Where none is late, more codes
    // with no late decision are a wider eye, and then a smaller sum over every code of the boost.
    // A full tie keeps the lower boost.
    better = boost_width_next != 7'd0
          && (!found || boost_least_next < best_least
              || (boost_least_next == best_least && boost_open_next > best_open)
              || (boost_least_next == best_least && boost_open_next == best_open && boost_sum_next < best_sum));
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= LATE_FIRST;
      busy         <= 1'b0;
      boost        <= '0;
      h1           <= '0;
      late         <= '0;
      best_boost   <= '0;
      best_h1      <= '0;
      no_code      <= 1'b0;
      settle_count <= '0;
      words        <= '0;
      errored      <= 1'b0;
      seen_ones    <= 1'b0;
      fired_sum    <= '0;
      late_sum     <= '0;
      balance_sum  <= '0;
      late_low     <= '0;
      late_high    <= '0;
      run_start    <= '0;
      run_width    <= '0;
      run_below    <= '0;
      run_above    <= '0;
      run_least    <= '0;
      run_open     <= '0;
      boost_start  <= '0;
      boost_width  <= '0;
      boost_below  <= '0;
      boost_above  <= '0;
      boost_least  <= '0;
      boost_open   <= '0;
      boost_sum    <= '0;
      found        <= 1'b0;
      best_least   <= '0;
      best_open    <= '0;
      best_sum     <= '0;
    end else if (start) begin
      step         <= LATE_FIRST;
      busy         <= 1'b1;
      boost        <= reset_boost;
      h1           <= reset_h1;
      late         <= 7'd63;
      late_low     <= 7'd0;
      late_high    <= 7'd127;
      best_boost   <= reset_boost;
      best_h1      <= reset_h1;
      no_code      <= 1'b0;
      settle_count <= settle;
      words        <= '0;
      errored      <= 1'b0;
      seen_ones    <= 1'b0;
      fired_sum    <= '0;
      late_sum     <= '0;
      balance_sum  <= '0;
      run_width    <= '0;
      boost_width  <= '0;
      boost_sum    <= '0;
      found        <= 1'b0;
    end else if (busy) begin
      if (settle_count != 8'd0) begin
        settle_count <= settle_count - 8'd1;
      end else if (words + 10'd1 < span) begin
        words       <= words + 10'd1;
        errored     <= errored || errors != 4'd0;
        seen_ones   <= seen_ones || nonzero;
        fired_sum   <= fired_total;
        late_sum    <= late_total;
        balance_sum <= balance_total;
      end else begin
        // code scored
        words        <= '0;
        errored      <= 1'b0;
        seen_ones    <= 1'b0;
        fired_sum    <= '0;
        late_sum     <= '0;
        balance_sum  <= '0;
        settle_count <= settle;

        case (step)
          LATE_FIRST, LATE_SECOND: begin
            late_low  <= late_low_next;
            late_high <= late_high_next;
            if (late_low_next == late_high_next) begin
              late <= late_low_next;
              h1   <= LOWEST;
              if (step == LATE_FIRST) begin
                step <= SCAN_RESET;
              end else begin
                step  <= SCAN_ALL;
                boost <= 2'd0;
              end
            end else begin
              late <= 7'((8'(late_low_next) + 8'(late_high_next)) >> 1);
            end
          end

          default: begin
            run_start   <= run_start_next;
            run_width   <= run_width_next;
            run_below   <= run_below_next;
            run_above   <= run_above_next;
            run_least   <= run_least_next;
            run_open    <= run_open_next;
            boost_start <= boost_start_next;
            boost_width <= boost_width_next;
            boost_below <= boost_below_next;
            boost_above <= boost_above_next;
            boost_least <= boost_least_next;
            boost_open  <= boost_open_next;
            boost_sum   <= boost_sum_next;
            if (h1 != HIGHEST) begin
              h1 <= h1 + 6'sd1;
            end else begin
              run_width   <= '0;
              boost_width <= '0;
              boost_sum   <= '0;
              if (step == SCAN_RESET) begin
                // the late code again, at the code that this boost places
                step      <= LATE_SECOND;
                h1        <= boost_width_next != 7'd0 ? placed : reset_h1;
                late      <= 7'd63;
                late_low  <= 7'd0;
                late_high <= 7'd127;
              end else begin
                if (better) begin
                  found      <= 1'b1;
                  best_least <= boost_least_next;
                  best_open  <= boost_open_next;
                  best_sum   <= boost_sum_next;
                  best_boost <= boost;
                  best_h1    <= placed;
                end
                h1 <= LOWEST;
                if (boost != 2'd3) begin
                  boost <= boost + 2'd1;
                end else begin
                  busy    <= 1'b0;
                  no_code <= !found && !better;
                end
              end
            end
          end
        endcase
      end
    end
  end

endmodule
