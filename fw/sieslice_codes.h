/* sieslice sequencer states and status codes */

#ifndef SIESLICE_CODES_H
#define SIESLICE_CODES_H

/* Keep equal to rtl/sieslice_pkg.sv; tests/test_fw.py compares the two. */

/* sequencer states */
#define SIESLICE_ST_IDLE    0u
#define SIESLICE_ST_CAL     1u
#define SIESLICE_ST_CDR     2u
#define SIESLICE_ST_TAP     3u
#define SIESLICE_ST_CENTRE  4u
#define SIESLICE_ST_PRBS    5u
#define SIESLICE_ST_DONE    6u
#define SIESLICE_ST_FAILED  7u

/* status codes */
#define SIESLICE_CODE_OK             0u
#define SIESLICE_CODE_TIMEOUT        1u
#define SIESLICE_CODE_CAL_FAILED     2u
#define SIESLICE_CODE_NO_TRANSITIONS 3u
#define SIESLICE_CODE_NO_EYE         4u
#define SIESLICE_CODE_NO_LOCK        5u
#define SIESLICE_CODE_ABORTED        6u

/* training steps, in order */
#define SIESLICE_STEPS        5u
#define SIESLICE_STEP_CAL     0u
#define SIESLICE_STEP_CDR     1u
#define SIESLICE_STEP_TAP     2u
#define SIESLICE_STEP_CENTRE  3u
#define SIESLICE_STEP_PRBS    4u

#endif
