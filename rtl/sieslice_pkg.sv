// sieslice logic package

package sieslice_pkg;

    // sequencer states
    typedef enum logic [3:0] {
        ST_IDLE   = 4'd0,    // after reset, waiting for start
        ST_CAL    = 4'd1,    // offset calibration
        ST_CDR    = 4'd2,    // clock recovery lock
        ST_TAP    = 4'd3,    // tap search, loop frozen
        ST_CENTRE = 4'd4,    // data sampler centring
        ST_PRBS   = 4'd5,    // settle and PRBS7 lock
        ST_DONE   = 4'd6,    // trained, or calibrated in cal_only
        ST_FAILED = 4'd7     // stopped: see code and failed_state
    } state_t;

    // status codes
    typedef enum logic [3:0] {
        CODE_OK             = 4'd0,    // running or passed
        CODE_TIMEOUT        = 4'd1,    // the step passed its time-out
        CODE_CAL_FAILED     = 4'd2,    // calibration timed out: samplers in fail_mask
        CODE_NO_TRANSITIONS = 4'd3,    // a loop window held fewer than min_votes votes
        CODE_NO_EYE         = 4'd4,    // no error-free code at any tap
        CODE_NO_LOCK        = 4'd5,    // no PRBS7 lock within the time-out
        CODE_ABORTED        = 4'd6     // stopped by abort
    } code_t;

    // training steps, in order
    localparam int STEPS = 5;
    localparam int STEP_CAL    = 0;
    localparam int STEP_CDR    = 1;
    localparam int STEP_TAP    = 2;
    localparam int STEP_CENTRE = 3;
    localparam int STEP_PRBS   = 4;

    // slice sizes
    localparam int SAMPLERS = 8;
    localparam int DATA_SAMPLERS = 4;
    localparam int TRIM_BITS = 6;
    localparam int CODE_BITS = 6;
    localparam int TAP_BITS = 4;
    localparam int TIMEOUT_BITS = 20;

    // settings from the registers, word-clock domain
    typedef struct packed {
        logic        step_mode;
        logic        force_codes;
        logic        cal_only;
        logic        hold_code;
        logic [3:0]  cal_votes;
        logic [3:0]  cal_reversals;
        logic [3:0]  cal_dither_steps;
        logic [7:0]  cal_settle_words;
        logic [CODE_BITS-1:0] force_pi_code;
        logic [TAP_BITS-1:0]  force_dtap;
        logic [TAP_BITS-1:0]  force_etap;
        logic [SAMPLERS*TRIM_BITS-1:0] force_trim;
        logic [3:0]  update_words;
        logic [3:0]  latency_words;
        logic [3:0]  integral_shift;
        logic [3:0]  lock_updates;
        logic [7:0]  min_votes;
        logic [7:0]  lock_words;
        logic [7:0]  probe_words;
        logic [STEPS-1:0][TIMEOUT_BITS-1:0] timeout;
    } settings_t;

    // single-pulse commands, word-clock domain
    typedef struct packed {
        logic start;
        logic step_go;
        logic abort_training;
        logic clear_errors;
    } pulses_t;

    // results for the registers, word-clock domain
    typedef struct packed {
        logic [3:0]  state;
        logic [3:0]  code;
        logic        busy;
        logic        done;
        logic        locked;
        logic        cal_failed;
        logic        waiting;
        logic [3:0]  failed_state;
        logic [SAMPLERS-1:0] fail_mask;
        logic [SAMPLERS*TRIM_BITS-1:0] trim;
        logic [CODE_BITS-1:0] pi_code;
        logic [TAP_BITS-1:0]  dtap;
        logic [TAP_BITS-1:0]  etap;
        logic [STEPS-1:0][TIMEOUT_BITS-1:0] took;
        logic [15:0] bit_errors;
        logic [15:0] word_errors;
        logic [15:0] balance;
        logic [15:0] votes;
        logic [DATA_SAMPLERS-1:0][5:0] span;
        logic [DATA_SAMPLERS-1:0] beyond;
        logic [6:0]  eye_codes;
        logic [CODE_BITS-1:0] centre_code;
        logic [7:0]  runs;
        logic        tracking;
        logic        lost_lock;
        logic [7:0]  lost_locks;
        logic [CODE_BITS-1:0] track_offset;
    } report_t;

endpackage
