// sieslice slice logic

module sieslice_logic
    import sieslice_pkg::*;
(
    // slice
    input  logic        ck2,
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [15:0] rx,
    output logic        cal,
    output logic [5:0]  pi_code,
    output logic [3:0]  dtap,
    output logic [3:0]  etap,
    output logic [47:0] trim,

    // APB4
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    input  logic [3:0]  pstrb,
    input  logic [2:0]  pprot,
    output logic        pready,
    output logic        pslverr,
    output logic [31:0] prdata
);

    // resets: asserted at once, released on each clock
    logic ck2_rst_n;
    logic w_rst_n;
    logic p_rst_n;

    rst_sync ck2_reset  (.clk(ck2),  .rst_n_in(rst_n),   .rst_n_out(ck2_rst_n));
    rst_sync word_reset (.clk(wclk), .rst_n_in(rst_n),   .rst_n_out(w_rst_n));
    rst_sync apb_reset  (.clk(pclk), .rst_n_in(presetn), .rst_n_out(p_rst_n));

    // Pulse crossings: both ends reset by either reset, synchronised into
    // each clock, so that one reset alone never reads as a pulse (J2)
    logic both_rst_n;
    logic cross_p_rst_n;
    logic cross_w_rst_n;

    assign both_rst_n = rst_n & presetn;

    rst_sync cross_apb_reset  (.clk(pclk), .rst_n_in(both_rst_n), .rst_n_out(cross_p_rst_n));
    rst_sync cross_word_reset (.clk(wclk), .rst_n_in(both_rst_n), .rst_n_out(cross_w_rst_n));

    // registers
    settings_t settings;
    pulses_t   pulses;
    report_t   report;

    regs_cdc registers (
        .pclk     (pclk),
        .p_rst_n  (p_rst_n),
        .cross_p_rst_n (cross_p_rst_n),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .pstrb    (pstrb),
        .pprot    (pprot),
        .pready   (pready),
        .pslverr  (pslverr),
        .prdata   (prdata),
        .wclk     (wclk),
        .w_rst_n  (w_rst_n),
        .cross_w_rst_n (cross_w_rst_n),
        .settings (settings),
        .pulses   (pulses),
        .report   (report)
    );

    // words
    logic [31:0] data_word;
    logic [31:0] edge_word;

    deser deserialiser (
        .ck2       (ck2),
        .ck2_rst_n (ck2_rst_n),
        .wclk      (wclk),
        .rst_n     (w_rst_n),
        .rx        (rx),
        .data_word (data_word),
        .edge_word (edge_word)
    );

    // phase detector and loop
    logic [5:0]  early;
    logic [5:0]  late;
    logic [5:0]  cdr_code;
    logic [5:0]  cdr_mean_code;
    logic        cdr_locked;
    logic        no_transitions;
    logic [15:0] balance;
    logic [15:0] votes;
    logic        cdr_run;
    logic        cdr_freeze;

    bbpd phase_detector (
        .clk       (wclk),
        .rst_n     (w_rst_n),
        .data_word (data_word),
        .edge_word (edge_word),
        .early     (early),
        .late      (late)
    );

    cdr_loop loop (
        .clk            (wclk),
        .rst_n          (w_rst_n),
        .run            (cdr_run),
        .freeze         (cdr_freeze),
        .early          (early),
        .late           (late),
        .update_words   (settings.update_words),
        .latency_words  (settings.latency_words),
        .integral_shift (settings.integral_shift),
        .lock_updates   (settings.lock_updates),
        .min_votes      (settings.min_votes),
        .code           (cdr_code),
        .mean_code      (cdr_mean_code),
        .locked         (cdr_locked),
        .no_transitions (no_transitions),
        .balance        (balance),
        .votes          (votes)
    );

    // PRBS7 checker
    logic        clear_errors;
    logic       prbs_locked;
    logic       prbs_settled;
    logic       prbs_hold;
    logic       prbs_restart;
    logic       word_error;
    logic [5:0] error_bits;
    logic [3:0] sampler_error;
    logic [15:0] bit_errors;
    logic [15:0] word_errors;

    prbs7_chk prbs_checker (
        .clk           (wclk),
        .rst_n         (w_rst_n),
        .data_word     (data_word),
        .hold          (prbs_hold),
        .clear         (clear_errors),
        .restart       (prbs_restart),
        .lock_words    (settings.lock_words),
        .locked        (prbs_locked),
        .settled       (prbs_settled),
        .word_error    (word_error),
        .error_bits    (error_bits),
        .sampler_error (sampler_error),
        .bit_errors    (bit_errors),
        .word_errors   (word_errors)
    );

    // offset calibration
    logic        cal_run;
    logic        cal_on;
    logic        cal_done;
    logic [7:0]  cal_nulled;
    logic [47:0] cal_trim;

    offset_cal calibration (
        .clk          (wclk),
        .rst_n        (w_rst_n),
        .run          (cal_run),
        .data_word    (data_word),
        .edge_word    (edge_word),
        .votes        (settings.cal_votes),
        .reversals    (settings.cal_reversals),
        .dither_steps (settings.cal_dither_steps),
        .settle_words (settings.cal_settle_words),
        .cal          (cal_on),
        .done         (cal_done),
        .nulled       (cal_nulled),
        .trim         (cal_trim)
    );

    // tap search
    logic       tap_run;
    logic       tap_valid;
    logic       tap_done;
    logic       no_eye;
    logic [5:0] tap_code;
    logic [3:0] tap;
    logic [6:0] eye_codes;
    logic [5:0] centre_code;

    dfe_search tap_search (
        .clk           (wclk),
        .rst_n         (w_rst_n),
        .run           (tap_run),
        .start_code    (cdr_mean_code),
        .word_error    (word_error),
        .error_bits    (error_bits),
        .latency_words (settings.latency_words),
        .probe_words   (settings.probe_words),
        .pi_code       (tap_code),
        .tap           (tap),
        .done          (tap_done),
        .no_eye        (no_eye),
        .eye_codes     (eye_codes),
        .centre_code   (centre_code)
    );

    // data sampler centring
    logic            centre_run;
    logic            centre_done;
    logic [23:0]     cal_data_trim;
    logic [23:0]     centred_trim;
    logic [3:0][5:0] span;
    logic [3:0]      beyond;

    always_comb begin
        for (int k = 0; k < 4; k++) cal_data_trim[6*k +: 6] = cal_trim[12*k +: 6];
    end

    vcentre centring (
        .clk           (wclk),
        .rst_n         (w_rst_n),
        .run           (centre_run),
        .discard       (cal_run && !settings.cal_only),
        .trim_cal      (cal_data_trim),
        .sampler_error (sampler_error),
        .locked        (prbs_locked),
        .settle_words  (settings.cal_settle_words),
        .probe_words   (settings.probe_words),
        .trim          (centred_trim),
        .done          (centre_done),
        .span          (span),
        .beyond        (beyond)
    );

    // sequencer
    state_t      state;
    code_t       code;
    logic        busy;
    logic        done;
    logic        waiting;
    logic [3:0]  failed_state;
    logic        cal_failed;
    logic [7:0]  fail_mask;
    logic [STEPS-1:0][TIMEOUT_BITS-1:0] took;
    logic        started;
    logic        tracking;
    logic [7:0]  runs;

    train_seq sequencer (
        .clk                (wclk),
        .rst_n              (w_rst_n),
        .start              (pulses.start),
        .step_go            (pulses.step_go),
        .abort_training     (pulses.abort_training),
        .step_mode          (settings.step_mode),
        .cal_only           (settings.cal_only),
        .hold_code          (settings.hold_code),
        .timeout            (settings.timeout),
        .cal_done           (cal_done),
        .cal_nulled         (cal_nulled),
        .cdr_locked         (cdr_locked),
        .cdr_no_transitions (no_transitions),
        .tap_done           (tap_done),
        .tap_no_eye         (no_eye),
        .centre_done        (centre_done),
        .prbs_settled       (prbs_settled),
        .latency_words      (settings.latency_words),
        .cal_run            (cal_run),
        .cdr_run            (cdr_run),
        .cdr_freeze         (cdr_freeze),
        .tap_run            (tap_run),
        .tap_valid          (tap_valid),
        .centre_run         (centre_run),
        .prbs_hold          (prbs_hold),
        .prbs_restart       (prbs_restart),
        .started            (started),
        .tracking           (tracking),
        .runs               (runs),
        .state              (state),
        .code               (code),
        .busy               (busy),
        .done               (done),
        .waiting            (waiting),
        .failed_state       (failed_state),
        .cal_failed         (cal_failed),
        .fail_mask          (fail_mask),
        .took               (took)
    );

    // the error counters restart at each start, which calibrates first, and
    // at lock after training
    assign clear_errors = pulses.clear_errors || started || (state == ST_PRBS && prbs_settled && !waiting);

    // Mission mode keeps the tap search's offset from the loop's frozen
    // code as a fixed term: the loop tracks its lock point, the data
    // samplers sit that far from it (J5).
    logic [5:0] track_offset;

    always_ff @(posedge wclk or negedge w_rst_n) begin
        if (!w_rst_n)              track_offset <= '0;
        else if (tap_run && tap_done) track_offset <= tap_code - cdr_code;
    end

    // Trained interpolator code: the tap search's while it runs, the loop's
    // plus the offset while it tracks, else held
    logic [5:0] trained_pi_code;
    logic [5:0] held_pi_code;

    always_comb begin
        if (tap_run)       trained_pi_code = tap_code;
        else if (tracking) trained_pi_code = cdr_code + track_offset;
        else               trained_pi_code = held_pi_code;
    end

    always_ff @(posedge wclk or negedge w_rst_n) begin
        if (!w_rst_n) held_pi_code <= '0;
        else          held_pi_code <= trained_pi_code;
    end

    // Lost lock: while tracking, the loop out of lock for LOST_WORDS word
    // clocks in a row. A single leave of the lock window relocks within
    // lock_updates windows (at most 15 x 20 word clocks) and is not a loss.
    // The count saturates and, with the flag it gives, holds until a start
    // or a clear of the error counters.
    localparam logic [8:0] LOST_WORDS = 9'd320;

    logic [8:0] unlocked_words;
    logic       lost;
    logic       lost_lock;
    logic [7:0] lost_locks;

    assign lost      = tracking && !cdr_locked && (unlocked_words == LOST_WORDS - 9'd1);
    assign lost_lock = (lost_locks != 8'd0);

    always_ff @(posedge wclk or negedge w_rst_n) begin
        if (!w_rst_n) begin
            unlocked_words <= '0;
            lost_locks     <= '0;
        end else begin
            if (!tracking || cdr_locked)           unlocked_words <= '0;
            else if (unlocked_words != LOST_WORDS) unlocked_words <= unlocked_words + 9'd1;
            if (started || pulses.clear_errors) lost_locks <= '0;
            else if (lost && lost_locks != 8'hFF) lost_locks <= lost_locks + 8'd1;
        end
    end

    // Codes: the tap search's once it runs, taps at zero in calibration.
    // The edge samplers keep tap code 0, as the model assumes: the loop
    // locks at tap 0 and is frozen during the search.
    logic [5:0]  next_pi_code;
    logic [3:0]  trained_tap;
    logic [47:0] trained_trim;
    logic [3:0]  next_dtap;
    logic [3:0]  next_etap;
    logic [47:0] next_trim;

    assign trained_tap = cal_on ? 4'd0 : (tap_run || tap_valid) ? tap : 4'd0;

    always_comb begin
        trained_trim = cal_trim;
        for (int k = 0; k < 4; k++) trained_trim[12*k +: 6] = centred_trim[6*k +: 6];
    end

    // Outputs, or the forced codes. Calibration overrides the forced taps
    // and trims: it needs the taps at zero and its own trims.
    assign next_pi_code = settings.force_codes ? settings.force_pi_code
                        : (tap_run || tap_valid) ? trained_pi_code : cdr_code;
    assign next_dtap    = (settings.force_codes && !cal_on) ? settings.force_dtap : trained_tap;
    assign next_etap    = (settings.force_codes && !cal_on) ? settings.force_etap : 4'd0;
    assign next_trim    = cal_on ? cal_trim : settings.force_codes ? settings.force_trim : trained_trim;

    // The controls that reach the analog come from flops, one word clock
    // after their decode, never from the decode itself
    always_ff @(posedge wclk or negedge w_rst_n) begin
        if (!w_rst_n) begin
            cal     <= 1'b0;
            pi_code <= '0;
            dtap    <= '0;
            etap    <= '0;
            trim    <= {8{6'd32}};
        end else begin
            cal     <= cal_on;
            pi_code <= next_pi_code;
            dtap    <= next_dtap;
            etap    <= next_etap;
            trim    <= next_trim;
        end
    end

    // report for the registers
    always_comb begin
        report.state        = state;
        report.code         = code;
        report.busy         = busy;
        report.done         = done;
        report.locked       = prbs_locked;
        report.cal_failed   = cal_failed;
        report.waiting      = waiting;
        report.failed_state = failed_state;
        report.fail_mask    = fail_mask;
        report.trim         = trim;
        report.pi_code      = pi_code;
        report.dtap         = dtap;
        report.etap         = etap;
        report.took         = took;
        report.bit_errors   = bit_errors;
        report.word_errors  = word_errors;
        report.balance      = balance;
        report.votes        = votes;
        report.span         = span;
        report.beyond       = beyond;
        report.eye_codes    = eye_codes;
        report.centre_code  = centre_code;
        report.runs         = runs;
        report.tracking     = tracking;
        report.lost_lock    = lost_lock;
        report.lost_locks   = lost_locks;
        report.track_offset = track_offset;
    end

endmodule
