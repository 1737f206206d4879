module sequencer #(
  parameter logic [1:0]        RESET_BOOST = 2'd2,
  parameter logic signed [5:0] RESET_H1    = 6'sd0,
  parameter logic [5:0]        RESET_CPH   = 6'd32
) (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic [7:0]        word,
  input  logic [3:0]        errors,
  input  logic              nonzero,
  input  logic [15:0]       reset_words,
  input  logic [15:0]       offset_words,
  input  logic [15:0]       lock_timeout_words,
  input  logic [7:0]        lock_words,
  input  logic [3:0]        probe_done,
  input  logic [3:0]        probe_up,
  input  logic [3:0]        probe_dn,
  input  logic              search_busy,
  input  logic [1:0]        search_boost,
  input  logic signed [5:0] search_h1,
  input  logic [1:0]        best_boost,
  input  logic signed [5:0] best_h1,
  output logic [2:0]        state,
  output logic              pre,
  output logic              cal,
  output logic              track,
  output logic              qsel,
  output logic [5:0]        cph,
  output logic [1:0]        boost,
  output logic signed [5:0] h1,
  output logic              force_enable,
  output logic              force_high,
  output logic              probe,
  output logic              search,
  output logic              stop,
  output logic              search_start,
  output logic              locked,
  output logic              lock_timeout,
  output logic [7:0]        lock_attempts
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] OFFSET = 3'd1;
  localparam logic [2:0] LOCK   = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] TRACK  = 3'd4;

  typedef enum logic [2:0] {QSEL_SETTLE, QSEL_READ, SCAN_HIGH, SCAN_LOW, CALIBRATE, FROZEN} phase_t;

  localparam logic [3:0] QSEL_WAIT  = 4'd4;
  localparam logic [4:0] QSEL_WORDS = 5'd16;

  phase_t      phase;
  logic [15:0] step_words;
  logic [15:0] attempt_words;
  logic [7:0]  good_words;
  logic        seen_ones;
  logic [4:0]  phase_words;
  logic signed [6:0] qsel_balance;
  logic [3:0]  probes_pending;
  logic [3:0]  high_pass;
  logic [3:0]  probe_high_pass;
  logic [3:0]  probe_low_pass;
  logic [2:0]  score;
  logic [2:0]  run_score;
  logic [5:0]  run_start;
  logic [6:0]  run_length;
  logic [2:0]  best_score;
  logic [5:0]  best_start;
  logic [6:0]  best_length;
  logic [2:0]  run_score_next;
  logic [5:0]  run_start_next;
  logic [6:0]  run_length_next;
  logic [2:0]  pair_equal;
  logic        search_started;
  logic        best_qsel;
  logic        second_pass;
  logic        run_better;

  // preamble read: even decision against the odd one after it
  always_comb begin
    pair_equal = '0;
    for (int k = 0; k < 4; k++)
      pair_equal = pair_equal + {2'd0, word[2 * k] == word[2 * k + 1]};
  end

  // slicers passing at this cph code: up at +63 and dn at -63
  assign probe_high_pass = probe_up & ~probe_dn;
  assign probe_low_pass  = probe_dn & ~probe_up;

  always_comb begin
    score = '0;
    for (int i = 0; i < 4; i++)
      score = score + {2'd0, high_pass[i] & probe_low_pass[i]};
    if (cph != 6'd0 && score == run_score) begin
      run_score_next  = run_score;
      run_start_next  = run_start;
      run_length_next = run_length + 7'd1;
    end else begin
      run_score_next  = score;
      run_start_next  = cph;
      run_length_next = 7'd1;
    end
  end

  assign run_better = run_score_next > best_score
                   || (run_score_next == best_score && run_length_next > best_length);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= RESET;
      phase          <= QSEL_SETTLE;
      pre            <= 1'b1;
      cal            <= 1'b0;
      track          <= 1'b0;
      qsel           <= 1'b0;
      cph            <= RESET_CPH;
      boost          <= RESET_BOOST;
      h1             <= RESET_H1;
      force_enable   <= 1'b0;
      force_high     <= 1'b0;
      probe          <= 1'b0;
      search         <= 1'b0;
      stop           <= 1'b0;
      search_start   <= 1'b0;
      locked         <= 1'b0;
      lock_timeout   <= 1'b0;
      lock_attempts  <= '0;
      step_words     <= '0;
      attempt_words  <= '0;
      good_words     <= '0;
      seen_ones      <= 1'b0;
      phase_words    <= '0;
      qsel_balance   <= '0;
      probes_pending <= '0;
      high_pass      <= '0;
      run_score      <= '0;
      run_start      <= '0;
      run_length     <= '0;
      best_score     <= '0;
      best_start     <= '0;
      best_length    <= '0;
      search_started <= 1'b0;
      best_qsel      <= 1'b0;
      second_pass    <= 1'b0;
    end else begin
      probe        <= 1'b0;
      search       <= 1'b0;
      stop         <= 1'b0;
      search_start <= 1'b0;

      // lock detector: error-free words with at least one 1 among them
      if (errors != 4'd0) begin
        good_words <= '0;
        seen_ones  <= 1'b0;
      end else begin
        if (good_words != 8'hff)
          good_words <= good_words + 8'd1;
        if (nonzero)
          seen_ones <= 1'b1;
      end
      locked <= good_words >= lock_words && seen_ones;

      case (state)
        RESET: begin
          pre   <= 1'b1;
          boost <= RESET_BOOST;
          h1    <= RESET_H1;
          cph   <= RESET_CPH;
          if (step_words + 16'd1 >= reset_words) begin
            state       <= OFFSET;
            pre         <= 1'b0;
            step_words  <= '0;
            phase       <= QSEL_SETTLE;
            phase_words <= '0;
          end else begin
            step_words <= step_words + 16'd1;
          end
        end

        OFFSET: begin
          h1 <= '0;
          if (step_words + 16'd1 >= offset_words) begin
            // end of the offset step, whatever the loops have reached
            state         <= LOCK;
            cal           <= 1'b0;
            force_enable  <= 1'b0;
            stop          <= 1'b1;
            phase         <= FROZEN;
            step_words    <= '0;
            attempt_words <= '0;
            h1            <= RESET_H1;
          end else begin
            step_words <= step_words + 16'd1;

            case (phase)
              QSEL_SETTLE: begin
                cal <= 1'b0;
                if (phase_words[3:0] == QSEL_WAIT) begin
                  phase        <= QSEL_READ;
                  phase_words  <= '0;
                  qsel_balance <= '0;
                end else begin
                  phase_words <= phase_words + 5'd1;
                end
              end

              QSEL_READ: begin
                qsel_balance <= qsel_balance + 7'(signed'({1'b0, pair_equal})) - 7'sd2;
                if (phase_words == QSEL_WORDS - 5'd1) begin
                  // equal pairs put the crossings 1.5 UI after the even clock
                  qsel           <= qsel_balance + 7'(signed'({1'b0, pair_equal})) - 7'sd2 > 0;
                  cal            <= 1'b1;
                  cph            <= 6'd0;
                  phase          <= SCAN_HIGH;
                  force_enable   <= 1'b1;
                  force_high     <= 1'b1;
                  probe          <= 1'b1;
                  probes_pending <= 4'hf;
                  best_score     <= '0;
                  best_length    <= '0;
                  second_pass    <= 1'b0;
                end else begin
                  phase_words <= phase_words + 5'd1;
                end
              end

              SCAN_HIGH: begin
                if (probes_pending == 4'd0) begin
                  high_pass      <= probe_high_pass;
                  force_high     <= 1'b0;
                  phase          <= SCAN_LOW;
                  probe          <= 1'b1;
                  probes_pending <= 4'hf;
                end else begin
                  probes_pending <= probes_pending & ~probe_done;
                end
              end

              SCAN_LOW: begin
                if (probes_pending == 4'd0) begin
                  run_score  <= run_score_next;
                  run_start  <= run_start_next;
                  run_length <= run_length_next;
                  if (run_better) begin
                    best_score  <= run_score_next;
                    best_start  <= run_start_next;
                    best_length <= run_length_next;
                    best_qsel   <= qsel;
                  end
                  if (cph != 6'd63) begin
                    cph            <= cph + 6'd1;
                    force_high     <= 1'b1;
                    phase          <= SCAN_HIGH;
                    probe          <= 1'b1;
                    probes_pending <= 4'hf;
                  end else if (!second_pass && !(run_better ? run_score_next == 3'd4 : best_score == 3'd4)) begin
                    // a slicer far off can spoil the preamble read, so the other qsel is scanned too
                    second_pass    <= 1'b1;
                    qsel           <= ~qsel;
                    cph            <= 6'd0;
                    force_high     <= 1'b1;
                    phase          <= SCAN_HIGH;
                    probe          <= 1'b1;
                    probes_pending <= 4'hf;
                  end else if (run_better ? run_score_next == 3'd0 : best_score == 3'd0) begin
                    // no slicer passes at any code: stop every loop at trim 0, which flags it
                    phase        <= FROZEN;
                    force_enable <= 1'b0;
                    stop         <= 1'b1;
                  end else begin
                    phase        <= CALIBRATE;
                    force_enable <= 1'b0;
                    search       <= 1'b1;
                    if (run_better) begin
                      cph <= 6'(run_start_next + 6'((run_length_next - 7'd1) >> 1));
                    end else begin
                      cph  <= 6'(best_start + 6'((best_length - 7'd1) >> 1));
                      qsel <= best_qsel;
                    end
                  end
                end else begin
                  probes_pending <= probes_pending & ~probe_done;
                end
              end

              default: ;
            endcase
          end
        end

        LOCK: begin
          if (locked) begin
            state          <= SEARCH;
            search_start   <= 1'b1;
            search_started <= 1'b1;
          end else if (attempt_words + 16'd1 >= lock_timeout_words) begin
            // retry with the next boost and h1 codes, never the search
            lock_timeout  <= 1'b1;
            attempt_words <= '0;
            lock_attempts <= lock_attempts + 8'd1;
            boost         <= boost + 2'd1;
            if (boost == 2'd3) begin
              case (h1)
                6'sd0:   h1 <= 6'sd8;
                6'sd8:   h1 <= -6'sd8;
                -6'sd8:  h1 <= 6'sd16;
                6'sd16:  h1 <= -6'sd16;
                -6'sd16: h1 <= 6'sd24;
                6'sd24:  h1 <= -6'sd24;
                default: h1 <= 6'sd0;
              endcase
            end
          end else begin
            attempt_words <= attempt_words + 16'd1;
          end
        end

        SEARCH: begin
          search_started <= 1'b0;
          if (search_busy || search_started) begin
            boost <= search_boost;
            h1    <= search_h1;
          end else begin
            boost <= best_boost;
            h1    <= best_h1;
            track <= 1'b1;
            state <= TRACK;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
