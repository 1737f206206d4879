module rx_logic (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  input  logic [3:0]  up,
  input  logic [3:0]  dn,
  input  logic [3:0]  lateup,
  input  logic [3:0]  latedn,
  output logic        pd_clr,
  output logic        pre,
  output logic        cal,
  output logic        qsel,
  output logic        track,
  output logic [5:0]  cph,
  output logic [6:0]  late,
  output logic [1:0]  boost,
  output logic [19:0] th_code,
  output logic [3:0]  th_sign,
  output logic [23:0] tr_code,
  output logic [3:0]  tr_sign,
  output logic [15:0] data,
  output logic        oclk,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [3:0]  offset_flag,
  output logic        lock_timeout,
  output logic        no_code,
  output logic        trained
);

  localparam logic [1:0]        RESET_BOOST = 2'd2;
  localparam logic signed [5:0] RESET_H1    = 6'sd0;
  localparam logic [5:0]        RESET_CPH   = 6'd32;
  localparam logic [6:0]        RESET_LATE  = 7'd64;

  // The scan votes at trims of +63 and -63, which saturate every slicer, so a stale read or two
  // from the other end cannot turn the majority. Without the settle time the 64 codes take
  // about 1600 word clocks, and a second scan at the other qsel still fits the offset step.
  localparam logic [3:0]        SCAN_SETTLE = 4'd0;

  // the termination's common mode settles to 1 mV in about 25000 word clocks at slow with a
  // transmitter common mode of 0 V (make term-powerup reads this value)
  localparam logic [15:0]       RESET_WORDS = 16'd32768;

  logic [7:0]        word_in;
  logic [7:0]        word_aligned;
  logic [2:0]        word_before;
  logic [3:0]        up_sync, dn_sync, lateup_sync, latedn_sync;
  logic [3:0]        errors;
  logic              nonzero;

  logic [15:0]       reset_words, offset_words, lock_timeout_words;
  logic [7:0]        lock_words, search_settle;
  logic [9:0]        search_words;
  logic [3:0]        vote_settle, balance_tolerance;
  logic [15:0]       boost_override, h1_override, cph_override, qsel_override, late_override;
  logic [3:0][15:0]  trim_override;
  logic [6:0]        late_start;

  logic [2:0]        state;
  logic              locked;
  logic              cal_fsm, qsel_fsm, track_fsm;
  logic [5:0]        cph_fsm;
  logic [1:0]        boost_fsm;
  logic signed [5:0] h1_fsm;
  logic [6:0]        late_fsm;
  logic [3:0]        pair_lateup, pair_latedn;
  logic              force_enable, force_high, probe, search, stop, search_start;
  logic [7:0]        lock_attempts;
  logic [3:0]        probe_done, probe_up, probe_dn;
  logic              search_busy;
  logic [1:0]        search_boost, best_boost;
  logic signed [5:0] search_h1, best_h1;
  logic [6:0]        search_late;
  logic [3:0][6:0]   trim_fsm;
  logic [3:0][6:0]   trim_found;
  logic [5:0]        h1_found;
  logic [5:0]        h1_out;

  // input word, aligned with the synchronised pd flags
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      word_in      <= '0;
      word_aligned <= '0;
      word_before  <= '0;
    end else begin
      word_in      <= word;
      word_aligned <= word_in;
      word_before  <= word_aligned[7:5];
    end
  end

  gearbox gearbox (
    .wclk  (wclk),
    .rst_n (rst_n),
    .word  (word_in),
    .data  (data),
    .oclk  (oclk)
  );

  prbs_check prbs (
    .wclk    (wclk),
    .rst_n   (rst_n),
    .word    (word_in),
    .errors  (errors),
    .nonzero (nonzero)
  );

  pd_sync pd_sync (
    .wclk        (wclk),
    .rst_n       (rst_n),
    .up          (up),
    .dn          (dn),
    .lateup      (lateup),
    .latedn      (latedn),
    .up_sync     (up_sync),
    .dn_sync     (dn_sync),
    .lateup_sync (lateup_sync),
    .latedn_sync (latedn_sync),
    .pd_clr      (pd_clr)
  );

  reg_block #(.RESET_WORDS(RESET_WORDS)) registers (
    .wclk               (wclk),
    .rst_n              (rst_n),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .reg_we             (reg_we),
    .reg_rdata          (reg_rdata),
    .reset_words        (reset_words),
    .offset_words       (offset_words),
    .lock_timeout_words (lock_timeout_words),
    .lock_words         (lock_words),
    .search_settle      (search_settle),
    .search_words       (search_words),
    .vote_settle        (vote_settle),
    .balance_tolerance  (balance_tolerance),
    .boost_override     (boost_override),
    .h1_override        (h1_override),
    .trim_override      (trim_override),
    .cph_override       (cph_override),
    .qsel_override      (qsel_override),
    .late_override      (late_override),
    .late_start         (late_start),
    .state              (state),
    .locked             (locked),
    .trained            (trained),
    .offset_flag        (offset_flag),
    .lock_timeout       (lock_timeout),
    .no_code            (no_code),
    .boost              (boost_fsm),
    .h1                 (h1_found),
    .trim               (trim_found),
    .cph                (cph_fsm),
    .qsel               (qsel_fsm),
    .late               (late_fsm),
    .errors             (errors),
    .lock_attempts      (lock_attempts)
  );

  sequencer #(
    .RESET_BOOST (RESET_BOOST),
    .RESET_H1    (RESET_H1),
    .RESET_CPH   (RESET_CPH)
  ) sequencer (
    .wclk               (wclk),
    .rst_n              (rst_n),
    .word               (word_in),
    .errors             (errors),
    .nonzero            (nonzero),
    .reset_words        (reset_words),
    .offset_words       (offset_words),
    .lock_timeout_words (lock_timeout_words),
    .lock_words         (lock_words),
    .probe_done         (probe_done),
    .probe_up           (probe_up),
    .probe_dn           (probe_dn),
    .search_busy        (search_busy),
    .search_boost       (search_boost),
    .search_h1          (search_h1),
    .best_boost         (best_boost),
    .best_h1            (best_h1),
    .state              (state),
    .pre                (pre),
    .cal                (cal_fsm),
    .track              (track_fsm),
    .qsel               (qsel_fsm),
    .cph                (cph_fsm),
    .boost              (boost_fsm),
    .h1                 (h1_fsm),
    .force_enable       (force_enable),
    .force_high         (force_high),
    .probe              (probe),
    .search             (search),
    .stop               (stop),
    .search_start       (search_start),
    .locked             (locked),
    .lock_timeout       (lock_timeout),
    .lock_attempts      (lock_attempts)
  );

  h1_search h1_search (
    .wclk        (wclk),
    .rst_n       (rst_n),
    .start       (search_start),
    .settle      (search_settle),
    .span        (search_words),
    .errors      (errors),
    .nonzero     (nonzero),
    .up          (up_sync),
    .dn          (dn_sync),
    .lateup      (lateup_sync),
    .latedn      (latedn_sync),
    .reset_boost (RESET_BOOST),
    .reset_h1    (RESET_H1),
    .busy        (search_busy),
    .boost       (search_boost),
    .h1          (search_h1),
    .late        (search_late),
    .best_boost  (best_boost),
    .best_h1     (best_h1),
    .no_code     (no_code)
  );

  // one offset loop a slicer: 0 evenp, 1 evenm, 2 oddp, 3 oddm
  for (genvar i = 0; i < 4; i++) begin : slicer
    // one-sided late reads of the other slicer of the same phase
    assign pair_lateup[i] = track_fsm && up_sync[i ^ 1] && dn_sync[i ^ 1] && lateup_sync[i ^ 1] && !latedn_sync[i ^ 1];
    assign pair_latedn[i] = track_fsm && up_sync[i ^ 1] && dn_sync[i ^ 1] && latedn_sync[i ^ 1] && !lateup_sync[i ^ 1];

    offset_loop #(.ODD(i >= 2), .MINUS(i % 2 == 1)) loop (
      .wclk         (wclk),
      .rst_n        (rst_n),
      .up           (up_sync[i]),
      .dn           (dn_sync[i]),
      .lateup       (lateup_sync[i]),
      .latedn       (latedn_sync[i]),
      .pair_lateup  (pair_lateup[i]),
      .pair_latedn  (pair_latedn[i]),
      .word         (word_aligned),
      .previous     (word_before),
      .settle       (force_enable ? SCAN_SETTLE : vote_settle),
      .tolerance    (balance_tolerance),
      .force_enable (force_enable),
      .force_high   (force_high),
      .probe        (probe),
      .search       (search),
      .stop         (stop),
      .track        (track_fsm),
      .trim         (trim_fsm[i]),
      .flag         (offset_flag[i]),
      .done         (),
      .probe_done   (probe_done[i]),
      .probe_up     (probe_up[i]),
      .probe_dn     (probe_dn[i])
    );

    assign trim_found[i] = magnitude_sign7(trim_fsm[i]);
  end

  late_hold #(.RESET_CODE(RESET_LATE)) late_control (
    .wclk       (wclk),
    .rst_n      (rst_n),
    .track      (track_fsm),
    .start_code (late_start),
    .up         (up_sync),
    .dn         (dn_sync),
    .lateup     (lateup_sync),
    .latedn     (latedn_sync),
    .late       (late_fsm)
  );

  // signed codes leave as sign and magnitude
  function automatic logic [6:0] magnitude_sign7(input logic signed [6:0] value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  function automatic logic [5:0] magnitude_sign6(input logic signed [5:0] value);
    return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  assign h1_found = magnitude_sign6(h1_fsm);

  // register overrides
  assign h1_out  = h1_override[15] ? h1_override[5:0] : h1_found;
  assign boost   = boost_override[15] ? boost_override[1:0] : boost_fsm;
  assign cph     = cph_override[15] ? cph_override[5:0] : cph_fsm;
  assign qsel    = qsel_override[15] ? qsel_override[0] : qsel_fsm;
  assign late    = late_override[15] ? late_override[6:0] : search_busy ? search_late : late_fsm;
  assign cal     = cal_fsm;
  // the search counts late flags of the selected slicers while the trims stay frozen
  assign track   = track_fsm || search_busy;
  assign trained = state == 3'd4;

  // the thresholds stay at zero while cal is high
  assign th_code = cal_fsm ? '0 : {4{h1_out[4:0]}};
  assign th_sign = cal_fsm ? '0 : {4{h1_out[5] & (h1_out[4:0] != 5'd0)}};

  for (genvar i = 0; i < 4; i++) begin : trim_port
    logic [6:0] trim_out;

    assign trim_out                = trim_override[i][15] ? trim_override[i][6:0] : trim_found[i];
    assign tr_code[6 * i +: 6]     = trim_out[5:0];
    assign tr_sign[i]              = trim_out[6] & (trim_out[5:0] != 6'd0);
  end

endmodule
