module offset_loop #(
  parameter bit ODD   = 1'b0,
  parameter bit MINUS = 1'b0
) (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              up,
  input  logic              dn,
  input  logic              lateup,
  input  logic              latedn,
  input  logic              pair_lateup,
  input  logic              pair_latedn,
  input  logic [7:0]        word,
  input  logic [2:0]        previous,
  input  logic [3:0]        settle,
  input  logic [3:0]        tolerance,
  input  logic              force_enable,
  input  logic              force_high,
  input  logic              probe,
  input  logic              search,
  input  logic              stop,
  input  logic              track,
  output logic signed [6:0] trim,
  output logic              flag,
  output logic              done,
  output logic              probe_done,
  output logic              probe_up,
  output logic              probe_dn
);

  typedef enum logic [2:0] {IDLE, PROBE, COARSE, FINE_UP, FINE_DN, DONE} state_t;

  localparam logic signed [6:0] TOP    = 7'sd63;
  localparam logic signed [6:0] BOTTOM = -7'sd63;
  localparam logic signed [6:0] COARSE_STEP = 7'sd8;

  state_t             state;
  logic signed [6:0]  code;
  logic               last_up;
  logic               last_dn;
  logic               ascending;
  logic signed [6:0]  up_edge;
  logic signed [6:0]  fine_start;
  logic signed [6:0]  high_dn;
  logic               high_dn_valid;
  logic               vote_start;
  logic               vote_done;
  logic               vote_up;
  logic               vote_dn;
  logic               qualified;
  logic               balanced;
  logic               window_clear;
  logic [6:0]         window_reads;
  logic signed [7:0]  late_balance;
  logic [7:0]         pair_reads;
  logic [3:0]         window_tolerance;
  logic [7:0]         late_magnitude;

  vote_filter filter (
    .wclk    (wclk),
    .rst_n   (rst_n),
    .start   (vote_start),
    .settle  (settle),
    .up      (up),
    .dn      (dn),
    .done    (vote_done),
    .vote_up (vote_up),
    .vote_dn (vote_dn)
  );

  // tracking votes count only reads holding a selected one and a selected zero
  assign qualified = track && up && dn;

  // The history counts run over every received word in tracking, not only over the qualified
  // reads. PRBS7 is balanced over whole words, but the reads that hold both a selected one and a
  // selected zero are not, and counting only those would block almost every PRBS7 vote.

  // The shares may differ by a quarter of the window's reads, as PRBS7 wanders that far over a long
  // window, while repeating traffic adds to a count at every word and stays out of balance.
  assign window_tolerance = window_reads[6]                  ? 4'd15
                          : window_reads[5:2] > tolerance ? window_reads[5:2]
                          : tolerance;

  history_balance #(.ODD(ODD), .MINUS(MINUS)) history (
    .wclk      (wclk),
    .rst_n     (rst_n),
    .word      (word),
    .previous  (previous),
    .count     (track),
    .clear     (window_clear),
    .tolerance (window_tolerance),
    .balanced  (balanced)
  );

  assign trim = force_enable ? (force_high ? TOP : BOTTOM) : code;

  assign probe_done = vote_done && state == PROBE;
  assign probe_up   = vote_up;
  assign probe_dn   = vote_dn;

  assign late_magnitude = late_balance < 0 ? 8'(-late_balance) : 8'(late_balance);

  function automatic logic signed [6:0] middle(input logic signed [6:0] high,
                                               input logic signed [6:0] low);
    logic signed [7:0] sum;
    sum = high + low;
    return sum[7:1];
  endfunction

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      code          <= '0;
      flag          <= 1'b0;
      done          <= 1'b0;
      last_up       <= 1'b0;
      last_dn       <= 1'b0;
      ascending     <= 1'b0;
      up_edge       <= '0;
      fine_start    <= '0;
      high_dn       <= '0;
      high_dn_valid <= 1'b0;
      vote_start    <= 1'b0;
      window_clear  <= 1'b0;
      window_reads  <= '0;
      late_balance  <= '0;
      pair_reads    <= '0;
    end else begin
      vote_start   <= 1'b0;
      window_clear <= 1'b0;

      if (track) begin
        // tracking on late flags
        state <= IDLE;
        if (window_clear) begin
          window_reads <= '0;
          late_balance <= '0;
          pair_reads   <= '0;
        end else if (window_reads >= 7'd8 && balanced) begin
          window_clear <= 1'b1;
          // The vote counts the one-sided reads of both slicers of the phase. At zero offset the h1
          // error leans the two slicers' late flags by equal amounts in opposite directions, so the
          // pair holds the calibrated offset where each slicer alone would move to its own eye.
          if (late_magnitude >= 8'd4 && {late_magnitude, 3'd0} > {3'd0, pair_reads}) begin
            if (late_balance > 0) begin
              if (code == TOP)
                flag <= 1'b1;
              else
                code <= code + 7'sd1;
            end else begin
              if (code == BOTTOM)
                flag <= 1'b1;
              else
                code <= code - 7'sd1;
            end
          end
        end else if (window_reads >= 7'd64) begin
          window_clear <= 1'b1;
        end else begin
          window_reads <= window_reads + 7'(qualified);
          late_balance <= late_balance
                        + 8'({1'b0, qualified & lateup & ~latedn}) - 8'({1'b0, qualified & latedn & ~lateup})
                        + 8'({1'b0, pair_lateup}) - 8'({1'b0, pair_latedn});
          pair_reads   <= pair_reads + 8'(qualified) + 8'(pair_lateup | pair_latedn);
        end
      end else if (stop) begin
        if (!done) begin
          flag  <= 1'b1;
          done  <= 1'b1;
          state <= DONE;
        end
      end else begin
        case (state)
          IDLE: begin
            if (probe) begin
              state      <= PROBE;
              vote_start <= 1'b1;
            end else if (search) begin
              state      <= COARSE;
              code       <= '0;
              last_up    <= 1'b0;
              last_dn    <= 1'b0;
              vote_start <= 1'b1;
            end
          end

          PROBE: begin
            if (vote_done)
              state <= IDLE;
          end

          COARSE: begin
            if (vote_done) begin
              if ((vote_up && last_dn) || (vote_dn && last_up) || (!vote_up && !vote_dn)) begin
                // hand over to fine
                state         <= FINE_UP;
                fine_start    <= code;
                high_dn       <= code;
                high_dn_valid <= vote_dn;
                ascending     <= !vote_up;
                if (vote_up ? code == BOTTOM : code == TOP) begin
                  flag  <= 1'b1;
                  done  <= 1'b1;
                  state <= DONE;
                end else begin
                  code       <= vote_up ? code - 7'sd1 : code + 7'sd1;
                  vote_start <= 1'b1;
                end
              end else if (vote_up) begin
                if (code == BOTTOM) begin
                  flag  <= 1'b1;
                  done  <= 1'b1;
                  state <= DONE;
                end else begin
                  code       <= code < BOTTOM + COARSE_STEP ? BOTTOM : code - COARSE_STEP;
                  last_up    <= 1'b1;
                  vote_start <= 1'b1;
                end
              end else begin
                if (code == TOP) begin
                  flag  <= 1'b1;
                  done  <= 1'b1;
                  state <= DONE;
                end else begin
                  code       <= code > TOP - COARSE_STEP ? TOP : code + COARSE_STEP;
                  last_dn    <= 1'b1;
                  vote_start <= 1'b1;
                end
              end
            end
          end

          FINE_UP: begin
            // lowest code at which the slicer saturates up
            if (vote_done) begin
              if (ascending) begin
                if (vote_up) begin
                  up_edge <= code;
                  if (high_dn_valid) begin
                    code  <= middle(code, high_dn);
                    done  <= 1'b1;
                    state <= DONE;
                  end else if (fine_start == BOTTOM) begin
                    flag  <= 1'b1;
                    done  <= 1'b1;
                    state <= DONE;
                  end else begin
                    state      <= FINE_DN;
                    code       <= fine_start - 7'sd1;
                    vote_start <= 1'b1;
                  end
                end else begin
                  if (vote_dn) begin
                    high_dn       <= code;
                    high_dn_valid <= 1'b1;
                  end
                  if (code == TOP) begin
                    flag  <= 1'b1;
                    done  <= 1'b1;
                    state <= DONE;
                  end else begin
                    code       <= code + 7'sd1;
                    vote_start <= 1'b1;
                  end
                end
              end else begin
                if (vote_up) begin
                  if (code == BOTTOM) begin
                    flag  <= 1'b1;
                    done  <= 1'b1;
                    state <= DONE;
                  end else begin
                    code       <= code - 7'sd1;
                    vote_start <= 1'b1;
                  end
                end else begin
                  up_edge <= code + 7'sd1;
                  if (vote_dn) begin
                    code  <= middle(code + 7'sd1, code);
                    done  <= 1'b1;
                    state <= DONE;
                  end else if (code == BOTTOM) begin
                    flag  <= 1'b1;
                    done  <= 1'b1;
                    state <= DONE;
                  end else begin
                    state      <= FINE_DN;
                    code       <= code - 7'sd1;
                    vote_start <= 1'b1;
                  end
                end
              end
            end
          end

          FINE_DN: begin
            // highest code at which the slicer saturates down
            if (vote_done) begin
              if (vote_dn) begin
                code  <= middle(up_edge, code);
                done  <= 1'b1;
                state <= DONE;
              end else if (code == BOTTOM) begin
                flag  <= 1'b1;
                done  <= 1'b1;
                state <= DONE;
              end else begin
                code       <= code - 7'sd1;
                vote_start <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
