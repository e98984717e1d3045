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

    // registers
    settings_t settings;
    pulses_t   pulses;
    report_t   report;

    regs_cdc registers (
        .pclk     (pclk),
        .p_rst_n  (p_rst_n),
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
        .cal          (cal),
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

    train_seq sequencer (
        .clk                (wclk),
        .rst_n              (w_rst_n),
        .start              (pulses.start),
        .step_go            (pulses.step_go),
        .abort_training     (pulses.abort_training),
        .step_mode          (settings.step_mode),
        .cal_only           (settings.cal_only),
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

    // the error counters restart at lock after training
    assign clear_errors = pulses.clear_errors || (state == ST_PRBS && prbs_settled && !waiting);

    // Trained codes: the tap search's once it runs, taps at zero in
    // calibration. The edge samplers keep tap code 0, as the model assumes:
    // the loop locks at tap 0 and is frozen during the search.
    logic [5:0]  trained_pi_code;
    logic [3:0]  trained_tap;
    logic [47:0] trained_trim;

    assign trained_pi_code = (tap_run || tap_valid) ? tap_code : cdr_code;
    assign trained_tap     = cal ? 4'd0 : (tap_run || tap_valid) ? tap : 4'd0;

    always_comb begin
        trained_trim = cal_trim;
        for (int k = 0; k < 4; k++) trained_trim[12*k +: 6] = centred_trim[6*k +: 6];
    end

    // Outputs, or the forced codes. Calibration overrides the forced taps
    // and trims: it needs the taps at zero and its own trims.
    assign pi_code = settings.force_codes ? settings.force_pi_code : trained_pi_code;
    assign dtap    = (settings.force_codes && !cal) ? settings.force_dtap : trained_tap;
    assign etap    = (settings.force_codes && !cal) ? settings.force_etap : 4'd0;
    assign trim    = cal ? cal_trim : settings.force_codes ? settings.force_trim : trained_trim;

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
    end

endmodule
