"""C training code through ctypes"""

import ctypes
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "fw", "libsieslice_fw.so")
CODES_HEADER = os.path.join(ROOT, "fw", "sieslice_codes.h")
SAMPLERS = 8
DATA_SAMPLERS = 4
STEPS = 5
STEP_NAMES = ("cal", "cdr", "tap", "centre", "prbs")
ERRORS = ("ok", "step failed", "poll limit reached", "word clock stopped", "bad identity", "bad argument",
          "sequencer busy")

READ32 = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE32 = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read32", READ32), ("write32", WRITE32), ("context", ctypes.c_void_p),
                ("poll_limit", ctypes.c_uint32), ("stall_limit", ctypes.c_uint32)]


class Result(ctypes.Structure):
    _fields_ = [("error", ctypes.c_int32), ("state", ctypes.c_uint32), ("code", ctypes.c_uint32),
                ("failed_state", ctypes.c_uint32), ("cal_failed", ctypes.c_uint32),
                ("fail_mask", ctypes.c_uint32), ("locked", ctypes.c_uint32),
                ("took", ctypes.c_uint32 * STEPS), ("trim", ctypes.c_uint32 * SAMPLERS),
                ("pi_code", ctypes.c_uint32), ("dtap", ctypes.c_uint32), ("etap", ctypes.c_uint32),
                ("eye_codes", ctypes.c_uint32), ("centre_code", ctypes.c_uint32),
                ("span", ctypes.c_uint32 * DATA_SAMPLERS), ("bit_errors", ctypes.c_uint32),
                ("word_errors", ctypes.c_uint32), ("beyond", ctypes.c_uint32), ("polls", ctypes.c_uint32),
                ("steps_seen", ctypes.c_uint32), ("runs", ctypes.c_uint32), ("tracking", ctypes.c_uint32),
                ("lost_lock", ctypes.c_uint32), ("lost_locks", ctypes.c_uint32), ("track_offset", ctypes.c_int32)]

    def as_dict(self):
        out = {}
        for name, _ in self._fields_:
            value = getattr(self, name)
            out[name] = list(value) if isinstance(value, ctypes.Array) else int(value)
        return out


# fields of struct sieslice_setup, in order, with their SIESLICE_SET_ bits 1, 2, 4, ...
SETUP_FIELDS = ("cal_votes", "cal_reversals", "cal_dither_steps", "cal_settle_words", "update_words",
                "latency_words", "integral_shift", "lock_updates", "min_votes", "lock_words", "probe_words")


class Setup(ctypes.Structure):
    _fields_ = [("set", ctypes.c_uint32)] + [(name, ctypes.c_uint32) for name in SETUP_FIELDS]


class Forced(ctypes.Structure):
    _fields_ = [("pi_code", ctypes.c_uint32), ("dtap", ctypes.c_uint32), ("etap", ctypes.c_uint32),
                ("trim", ctypes.c_uint32 * SAMPLERS)]


def header_constants(path=CODES_HEADER):
    """The #define values of the C copy of the states and status codes."""
    constants = {}
    with open(path) as f:
        for line in f:
            match = re.match(r"#define\s+SIESLICE_(\w+)\s+(\d+)u\b", line)
            if match:
                constants[match.group(1)] = int(match.group(2))
    if not constants:
        raise ValueError(f"{path}: no constants")
    return constants


def package_constants(path):
    """Enum members and step parameters of rtl/sieslice_pkg.sv, named as the C copy names them."""
    with open(path) as f:
        text = re.sub(r"//[^\n]*", "", f.read())
    constants = {}
    for name, value in re.findall(r"\b((?:ST|CODE)_\w+)\s*=\s*\d+'d(\d+)", text):
        constants[name] = int(value)
    for name, value in re.findall(r"localparam\s+int\s+(STEPS?(?:_\w+)?)\s*=\s*(\d+)\s*;", text):
        constants[name] = int(value)
    if not constants:
        raise ValueError(f"{path}: no states, codes or steps found")
    return constants


class Firmware:
    """The training library with its register accesses in Python callables."""

    def __init__(self, read32, write32, poll_limit=0, stall_limit=0, library=LIBRARY):
        if not os.path.isfile(library):
            raise FileNotFoundError(f"{library}: build it with `make fw`")
        self.library = ctypes.CDLL(library)
        for name in ("sieslice_train", "sieslice_calibrate", "sieslice_read_result", "sieslice_errors",
                     "sieslice_begin", "sieslice_wait_step", "sieslice_step_go", "sieslice_configure",
                     "sieslice_force", "sieslice_hold"):
            getattr(self.library, name).restype = ctypes.c_int
        # keep the callbacks referenced while the library may call them
        self._read = READ32(lambda context, address: read32(int(address)) & 0xFFFFFFFF)
        self._write = WRITE32(lambda context, address, value: write32(int(address), int(value)))
        self.bus = Bus(self._read, self._write, None, poll_limit, stall_limit)

    def check(self):
        return self.library.sieslice_check(ctypes.byref(self.bus))

    def set_timeouts(self, words):
        array = (ctypes.c_uint32 * STEPS)(*words)
        return self.library.sieslice_set_timeouts(ctypes.byref(self.bus), array)

    def train(self, step_mode=False):
        result = Result()
        self.library.sieslice_train(ctypes.byref(self.bus), int(step_mode), ctypes.byref(result))
        return result

    def begin(self, step_mode=True):
        """Start a training; the returned result goes on to wait_step and step_go."""
        result = Result()
        self.library.sieslice_begin(ctypes.byref(self.bus), int(step_mode), ctypes.byref(result))
        return result

    def wait_step(self, result):
        self.library.sieslice_wait_step(ctypes.byref(self.bus), ctypes.byref(result))
        return result

    def step_go(self, result):
        self.library.sieslice_step_go(ctypes.byref(self.bus), ctypes.byref(result))
        return result

    def calibrate(self):
        result = Result()
        self.library.sieslice_calibrate(ctypes.byref(self.bus), ctypes.byref(result))
        return result

    def read_result(self):
        result = Result()
        result.error = self.library.sieslice_read_result(ctypes.byref(self.bus), ctypes.byref(result))
        return result

    def errors(self, clear=False):
        result = Result()
        self.library.sieslice_errors(ctypes.byref(self.bus), int(clear), ctypes.byref(result))
        return result

    def configure(self, **values):
        """The named setup fields alone; the return code."""
        unknown = set(values) - set(SETUP_FIELDS)
        if unknown:
            raise ValueError(f"no setup fields {sorted(unknown)}")
        setup = Setup()
        for bit, name in enumerate(SETUP_FIELDS):
            if name in values:
                setup.set |= 1 << bit
                setattr(setup, name, values[name])
        return self.library.sieslice_configure(ctypes.byref(self.bus), ctypes.byref(setup))

    def force(self, pi_code=None, dtap=0, etap=0, trim=(32,) * SAMPLERS):
        """Forced codes and trims with ctrl.force set; pi_code None clears ctrl.force alone."""
        if pi_code is None:
            return self.library.sieslice_force(ctypes.byref(self.bus), None)
        forced = Forced(pi_code, dtap, etap, (ctypes.c_uint32 * SAMPLERS)(*trim))
        return self.library.sieslice_force(ctypes.byref(self.bus), ctypes.byref(forced))

    def hold(self, hold=True):
        return self.library.sieslice_hold(ctypes.byref(self.bus), int(hold))
