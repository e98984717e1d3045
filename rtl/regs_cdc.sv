// Register block and clock-domain crossings

module regs_cdc
    import sieslice_pkg::*;
(
    // APB4 on pclk
    input  logic        pclk,
    input  logic        p_rst_n,
    input  logic        cross_p_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    input  logic [3:0]  pstrb,
    input  logic [2:0]  pprot,
    output logic        pready,
    output logic        pslverr,
    output logic [31:0] prdata,

    // word-clock side
    input  logic        wclk,
    input  logic        w_rst_n,
    input  logic        cross_w_rst_n,
    output settings_t   settings,
    output pulses_t     pulses,
    input  report_t     report
);

    sieslice_regs_pkg::sieslice_regs__in_t  hwif_in;
    sieslice_regs_pkg::sieslice_regs__out_t hwif_out;

    // register block from PeakRDL
    sieslice_regs registers (
        .clk            (pclk),
        .arst_n         (p_rst_n),
        .s_apb_psel     (psel),
        .s_apb_penable  (penable),
        .s_apb_pwrite   (pwrite),
        .s_apb_pprot    (pprot),
        .s_apb_paddr    (paddr),
        .s_apb_pwdata   (pwdata),
        .s_apb_pstrb    (pstrb),
        .s_apb_pready   (pready),
        .s_apb_prdata   (prdata),
        .s_apb_pslverr  (pslverr),
        .hwif_in        (hwif_in),
        .hwif_out       (hwif_out)
    );

    // settings as the registers hold them
    settings_t settings_p;

    always_comb begin
        settings_p.step_mode        = hwif_out.ctrl.step_mode.value;
        settings_p.force_codes      = hwif_out.ctrl.force_.value;
        settings_p.cal_only         = hwif_out.ctrl.cal_only.value;
        settings_p.hold_code        = hwif_out.ctrl.hold_code.value;
        settings_p.cal_votes        = hwif_out.cal_cfg.votes.value;
        settings_p.cal_reversals    = hwif_out.cal_cfg.reversals.value;
        settings_p.cal_dither_steps = hwif_out.cal_cfg.dither_steps.value;
        settings_p.cal_settle_words = hwif_out.cal_cfg.settle_words.value;
        settings_p.force_pi_code    = hwif_out.force_codes.pi_code.value;
        settings_p.force_dtap       = hwif_out.force_codes.dtap.value;
        settings_p.force_etap       = hwif_out.force_codes.etap.value;
        settings_p.force_trim       = {hwif_out.force_trim_hi.trim7.value, hwif_out.force_trim_hi.trim6.value,
                                       hwif_out.force_trim_hi.trim5.value, hwif_out.force_trim_hi.trim4.value,
                                       hwif_out.force_trim_lo.trim3.value, hwif_out.force_trim_lo.trim2.value,
                                       hwif_out.force_trim_lo.trim1.value, hwif_out.force_trim_lo.trim0.value};
        settings_p.update_words     = hwif_out.cdr_cfg.update_words.value;
        settings_p.latency_words    = hwif_out.cdr_cfg.latency_words.value;
        settings_p.integral_shift   = hwif_out.cdr_cfg.integral_shift.value;
        settings_p.lock_updates     = hwif_out.cdr_cfg.lock_updates.value;
        settings_p.min_votes        = hwif_out.cdr_cfg.min_votes.value;
        settings_p.lock_words       = hwif_out.prbs_cfg.lock_words.value;
        settings_p.probe_words      = hwif_out.prbs_cfg.probe_words.value;
        for (int n = 0; n < STEPS; n++) settings_p.timeout[n] = hwif_out.step[n].timeout.words.value;
    end

    // Settings cross on one flop a bit, copied on a word clock that takes an
    // event launched on a pclk edge (an APB write, a single pulse or a status
    // request), three or four word clocks (at most 8 ns) after that edge; APB
    // writes change the settings only on pclk edges, 10 ns apart, so such a
    // copy never meets a changing setting. The first word clock after the
    // slice's reset copies too, and the status requests refresh the copy
    // every few pclk cycles, after writes made while the word clock stood
    // still as well. A pulse reaches the logic with the copy that it
    // triggered, after the settings written with it or before.
    logic apb_write;
    logic written_p;

    assign apb_write = psel & penable & pwrite & pready;

    // Every toggle of a crossing, at both ends, is reset by either reset
    // (J2): one reset alone never makes the ends disagree.
    always_ff @(posedge pclk or negedge cross_p_rst_n) begin
        if (!cross_p_rst_n) written_p <= 1'b0;
        else                written_p <= written_p ^ apb_write;
    end

    // single pulses as toggles
    pulses_t pulses_p;
    pulses_t toggles_p;

    assign pulses_p.start          = hwif_out.ctrl.start.value;
    assign pulses_p.step_go        = hwif_out.ctrl.step_go.value;
    assign pulses_p.abort_training = hwif_out.ctrl.abort.value;
    assign pulses_p.clear_errors   = hwif_out.ctrl.clear_errors.value;

    always_ff @(posedge pclk or negedge cross_p_rst_n) begin
        if (!cross_p_rst_n) toggles_p <= '0;
        else                toggles_p <= toggles_p ^ pulses_p;
    end

    // word-clock side of the writes and pulses
    logic    written_meta;
    logic    written_w;
    logic    written_seen;
    pulses_t toggles_meta;
    pulses_t toggles_w;
    pulses_t toggles_seen;
    logic    loaded;
    logic    copy;
    logic    request_meta;
    logic    request_w;
    logic    answer_w;

    assign copy = !loaded || (written_w != written_seen) || (toggles_w != toggles_seen) || (request_w != answer_w);

    always_ff @(posedge wclk or negedge cross_w_rst_n) begin
        if (!cross_w_rst_n) begin
            written_meta <= 1'b0;
            written_w    <= 1'b0;
            written_seen <= 1'b0;
            toggles_meta <= '0;
            toggles_w    <= '0;
            toggles_seen <= '0;
            pulses       <= '0;
        end else begin
            written_meta <= written_p;
            written_w    <= written_meta;
            written_seen <= written_w;
            toggles_meta <= toggles_p;
            toggles_w    <= toggles_meta;
            toggles_seen <= toggles_w;
            pulses       <= toggles_w ^ toggles_seen;
        end
    end

    always_ff @(posedge wclk or negedge w_rst_n) begin
        if (!w_rst_n) begin
            loaded   <= 1'b0;
            settings <= '0;
        end else begin
            loaded <= 1'b1;
            if (copy) settings <= settings_p;
        end
    end

    // Status snapshot: pclk asks by a toggle, wclk copies the report and
    // answers; the copy holds still until pclk asks again. The first pass
    // after the APB reset has no snapshot to take, so the snapshot needs no
    // reset.
    logic    request_p;
    logic    answer_meta;
    logic    answer_p;
    logic    asked_p;
    report_t snapshot_w;
    report_t report_p;
    logic [15:0] alive_p;

    always_ff @(posedge wclk or negedge cross_w_rst_n) begin
        if (!cross_w_rst_n) begin
            request_meta <= 1'b0;
            request_w    <= 1'b0;
            answer_w     <= 1'b0;
        end else begin
            request_meta <= request_p;
            request_w    <= request_meta;
            answer_w     <= request_w;
        end
    end

    always_ff @(posedge wclk) begin
        if (request_w != answer_w) snapshot_w <= report;
    end

    // word-clock-alive counter: one a completed snapshot
    always_ff @(posedge pclk or negedge cross_p_rst_n) begin
        if (!cross_p_rst_n) begin
            answer_meta <= 1'b0;
            answer_p    <= 1'b0;
            request_p   <= 1'b0;
            asked_p     <= 1'b0;
            alive_p     <= '0;
        end else begin
            answer_meta <= answer_w;
            answer_p    <= answer_meta;
            if (answer_p == request_p) begin
                asked_p   <= 1'b1;
                request_p <= ~request_p;
                alive_p   <= alive_p + 16'd1;
            end
        end
    end

    // the status seen on APB, from each completed snapshot
    always_ff @(posedge pclk or negedge p_rst_n) begin
        if (!p_rst_n)                                  report_p <= '0;
        else if (answer_p == request_p && asked_p)     report_p <= snapshot_w;
    end

    // results to the registers
    always_comb begin
        hwif_in.status.state.next            = report_p.state;
        hwif_in.status.code.next             = report_p.code;
        hwif_in.status.busy.next             = report_p.busy;
        hwif_in.status.done.next             = report_p.done;
        hwif_in.status.locked.next           = report_p.locked;
        hwif_in.status.cal_failed.next       = report_p.cal_failed;
        hwif_in.status.waiting.next          = report_p.waiting;
        hwif_in.status.tracking.next         = report_p.tracking;
        hwif_in.status.lost_lock.next        = report_p.lost_lock;
        hwif_in.status.runs.next             = report_p.runs;
        hwif_in.mission.lost_locks.next      = report_p.lost_locks;
        hwif_in.mission.offset.next          = report_p.track_offset;
        hwif_in.status.failed_state.next     = report_p.failed_state;
        hwif_in.cal_result.fail_mask.next    = report_p.fail_mask;
        hwif_in.trim_lo.trim0.next           = report_p.trim[0 +: 6];
        hwif_in.trim_lo.trim1.next           = report_p.trim[6 +: 6];
        hwif_in.trim_lo.trim2.next           = report_p.trim[12 +: 6];
        hwif_in.trim_lo.trim3.next           = report_p.trim[18 +: 6];
        hwif_in.trim_hi.trim4.next           = report_p.trim[24 +: 6];
        hwif_in.trim_hi.trim5.next           = report_p.trim[30 +: 6];
        hwif_in.trim_hi.trim6.next           = report_p.trim[36 +: 6];
        hwif_in.trim_hi.trim7.next           = report_p.trim[42 +: 6];
        hwif_in.codes.pi_code.next           = report_p.pi_code;
        hwif_in.codes.dtap.next              = report_p.dtap;
        hwif_in.codes.etap.next              = report_p.etap;
        for (int n = 0; n < STEPS; n++) hwif_in.step[n].took.words.next = report_p.took[n];
        hwif_in.prbs_errors.errors.next      = report_p.bit_errors;
        hwif_in.prbs_errors.words.next       = report_p.word_errors;
        hwif_in.votes.balance.next           = report_p.balance;
        hwif_in.votes.count.next             = report_p.votes;
        hwif_in.wclk_alive.count.next        = alive_p;
        hwif_in.centre.span0.next            = report_p.span[0];
        hwif_in.centre.span1.next            = report_p.span[1];
        hwif_in.centre.span2.next            = report_p.span[2];
        hwif_in.centre.span3.next            = report_p.span[3];
        hwif_in.tap_result.eye_codes.next    = report_p.eye_codes;
        hwif_in.tap_result.centre_code.next  = report_p.centre_code;
        hwif_in.centre_flags.beyond.next     = report_p.beyond;
    end

endmodule
