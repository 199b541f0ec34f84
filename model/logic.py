CTRL, STATUS, PI_CODE, FFE = 0x00, 0x01, 0x02, 0x03
OFFSET_DE, OFFSET_DO, OFFSET_EE, OFFSET_EO = 0x04, 0x05, 0x06, 0x07
LOOP_GAIN, TIMEOUT, ERRORS, BITS_LO, BITS_HI = 0x08, 0x09, 0x0A, 0x0B, 0x0C
ONES, ONES_SEL, FREQ, MARGIN, LOCK_MARGIN = 0x0D, 0x0E, 0x0F, 0x10, 0x11

LOOP_EN, INT_EN, CHECK_EN, START, PI_OVERRIDE = 0x01, 0x02, 0x04, 0x08, 0x40
SEQ_TRIM, SEQ_LOCK = 1, 2
LOCKED, TIMED_OUT, PRBS_SYNC, BUSY, TRIM_RAIL, TRACKING = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20

SLICERS = ("de", "do", "ee", "eo")
IDLE, TRIM_SETTLE, TRIM_COUNT, LOCK_COUNT = range(4)
TRAINED, RAISED, LOWERED, GAP = range(4)
GAP_CYCLES = 16

# a window's counted cycles, then a cycle that judges its totals and one that acts on the judgement
WINDOW_CYCLES = 256 + 2

# largest net change of the integral over a trained window that still passes, about 150 ppm;
# the integral must also stay inside its limits throughout the window
SETTLED = 40

# loop gains at reset and the integral's limit
KP_RESET, KI_RESET = 7, 1
FREQ_LIMIT = 511


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def saturate(value, low, high):
    return low if value < low else high if value > high else value


def _checker_tables():
    # the state holds the last seven bits, the oldest in bit 6, so the next bit is bit 6 xor bit 5
    predicted, following = [], []
    for state in range(128):
        word = 0
        for bit in range(8):
            new = ((state >> 6) ^ (state >> 5)) & 1
            word |= new << bit
            state = ((state << 1) | new) & 0x7F
        predicted.append(word)
        following.append(state)

    loaded = []
    for word in range(256):
        state = 0
        for bit in range(1, 8):
            state = (state << 1) | ((word >> bit) & 1)
        loaded.append(state)

    # runs: index (last bit, run length up to 8, word) gives (error mask, last bit, run length)
    runs = []
    for last in range(2):
        for length in range(9):
            for word in range(256):
                bit_value, run, mask = last, length, 0
                for bit in range(8):
                    value = (word >> bit) & 1
                    run = min(run + 1, 8) if value == bit_value and run else 1
                    bit_value = value
                    if run > 7:
                        mask |= 1 << bit
                runs.append((mask, bit_value, run))
    return predicted, following, loaded, runs


PREDICTED, FOLLOWING, LOADED, RUNS = _checker_tables()
ONES_MASKS = ((0, 0xAA), (0, 0x55), (1, 0x55), (1, 0xAA))


class RxModel:
    def __init__(self, link, trace=False):
        self.link = link
        self.trace = trace
        self.trace_codes = []
        self.trace_errors = []
        self.cycles = 0
        self.reset()
        self.next_data, self.next_edges = link.cycle(0, 16, 0, 0, self.off_dict)

    def reset(self):
        # register block
        self.loop_en = self.loop_en_next = self.int_en = self.int_en_next = self.check_en = self.pi_override = 0
        self.seq_select = 0
        self.pi_code_set = 0
        self.pi_code_next = 0
        self.pi_code_ahead = 0
        self.tap = self.dly = 0
        self.offset = [0, 0, 0, 0]
        self.kp, self.ki = KP_RESET, KI_RESET
        self.timeout = 0x40
        self.ones_select = 0
        self.margin = 0
        self.lock_margin = 0x0C
        self.locked = self.tracking = self.timed_out = self.trim_rail = 0
        self.off_out = [0, 0, 0, 0]
        self.move = 0
        self.held = 0
        self.sums = (0, 0, 0, 0)
        self.ones_source = 0
        self.off_dict = dict(zip(SLICERS, self.off_out))
        self.rdata = 0
        self.bits_high_hold = 0
        self.port = (None, None)

        # samples, loop and decoder
        self.data = self.edges = self.data_last = 0
        self.step = 0
        self.proportional = 0
        self.integral = 0
        self.phase = 0
        self.freq = 0
        self.code = 0
        self.applied = 0
        self.quarter = 0

        # checker, its run history reset to alternating bits so that no run starts at reset
        self.sync = 0
        self.generator = 0x7F
        self.run_bit = 1
        self.run_length = 1
        self.errors = 0
        self.bits = 0
        self.pending = 0
        self.pending_bits = 0
        self.pending_mask = 0
        self.pending_enable = 0

        # ones counter
        self.ones = 0
        self.ones_total = 0
        self.ones_cycle = 0
        self.ones_done = 0
        self.ones_count = 0

        # sequencer
        self.state = IDLE
        self.seq_cycle = 0
        self.accepted = 0
        self.bit_index = 0
        self.final_count = 0
        self.trim_slicer = 0
        self.trim_code = 0
        self.trim_write = 0
        self.seq_restart = 0
        self.lock_window = 0
        self.total = 0
        self.low_margin = 0
        self.high_margin = 0
        self.clean = 1
        self.limit_seen = 0
        self.judging = 0
        self.round_pass = 0
        self.windows_done = 0
        self.expired = 0
        self.expired_pending = 0
        self.freq_start = 0
        self.settled = 0
        self.drift = 0
        self.previous_pass = 0
        self.seen = (0, 0, 0, 0, 0)
        self.counted = (0, 0, 0, 0, 0, 0)
        self.set_locked = self.set_tracking = self.set_timeout = self.set_rail = 0

    # register port, timed like the harness's hooks: an idle cycle, then the access edge; the port
    # is registered, so the access takes effect on the edge after

    def read(self, addr):
        self._cycle()
        self._cycle(read=addr)
        self._cycle()
        return self.rdata

    def write(self, addr, value):
        self._cycle()
        self._cycle(write=(addr, value & 0xFFFF))

    def wait(self, cycles):
        for _ in range(cycles):
            self._cycle()

    def status(self):
        return (self.locked * LOCKED | self.timed_out * TIMED_OUT | self.sync * PRBS_SYNC
                | (self.state != IDLE) * BUSY | self.trim_rail * TRIM_RAIL | self.tracking * TRACKING)

    def _register(self, addr):
        if addr == CTRL:
            return (self.loop_en | self.int_en << 1 | self.check_en << 2 | self.seq_select << 4
                    | self.pi_override << 6)
        if addr == STATUS:
            return self.status()
        if addr == PI_CODE:
            return self.phase >> 10
        if addr == FFE:
            return self.tap | self.dly << 4
        if OFFSET_DE <= addr <= OFFSET_EO:
            return self.offset[addr - OFFSET_DE] & 0xFFFF
        if addr == LOOP_GAIN:
            return self.kp | self.ki << 4
        if addr == TIMEOUT:
            return self.timeout
        if addr == ERRORS:
            return self.errors
        if addr == BITS_LO:
            self.bits_high_hold = self.bits >> 16
            return self.bits & 0xFFFF
        if addr == BITS_HI:
            return self.bits_high_hold
        if addr == ONES:
            return self.ones
        if addr == ONES_SEL:
            return self.ones_select
        if addr == FREQ:
            return self.freq & 0xFFFF
        if addr == MARGIN:
            return self.margin & 0xFFFF
        if addr == LOCK_MARGIN:
            return self.lock_margin
        return 0

    def _write(self, addr, value, start_lock):
        if addr == CTRL:
            self.loop_en_next = int(bool(value & 1) or start_lock)
            self.int_en_next = int(bool(value & 2) or start_lock)
            self.check_en = (value >> 2) & 1
            self.seq_select = (value >> 4) & 3
            self.pi_override = (value >> 6) & 1
        elif addr == PI_CODE:
            self.pi_code_ahead = value & 0x3F
        elif addr == FFE:
            self.tap = value & 15
            self.dly = (value >> 4) & 7
        elif OFFSET_DE <= addr <= OFFSET_EO:
            self.offset[addr - OFFSET_DE] = signed(value, 7)
        elif addr == LOOP_GAIN:
            self.kp = value & 15
            self.ki = (value >> 4) & 15
        elif addr == TIMEOUT:
            self.timeout = value
        elif addr == ONES_SEL:
            self.ones_select = value & 3
        elif addr == MARGIN:
            self.margin = signed(value, 7)
        elif addr == LOCK_MARGIN:
            self.lock_margin = value & 0x3F

    # sequencer, from the values before the edge

    def _sequence(self, start_trim, start_lock, counted, settled, expired):
        state = self.state
        self.trim_write = 0
        self.seq_restart = 0
        self.set_locked = self.set_tracking = self.set_timeout = self.set_rail = 0

        if state == IDLE:
            if start_trim:
                self.state = TRIM_SETTLE
                self.seq_cycle = 0
                self.accepted = 0
                self.bit_index = 6
                self.final_count = 0
                self.trim_slicer = self.ones_select
                self.trim_code = 0
                self.trim_write = 1
            elif start_lock:
                self.state = LOCK_COUNT
                self.seq_cycle = 0
                self.lock_window = RAISED
                self.total = self.low_margin = self.high_margin = 0
                self.clean = 1
                self.limit_seen = 0
                self.judging = 0
                self.round_pass = 0
                self.windows_done = 0
                self.previous_pass = 0

        elif state == TRIM_SETTLE:
            if self.seq_cycle == 30:
                self.seq_restart = 1
            if self.seq_cycle == 31:
                self.state = TRIM_COUNT
            self.seq_cycle = (self.seq_cycle + 1) & 255

        elif state == TRIM_COUNT:
            if self.ones_done:
                high = self.ones > 512
                self.seq_cycle = 0
                if self.final_count:
                    self.state = IDLE
                    self.set_rail = int((self.accepted == 127 and high)
                                        or (self.accepted == 0 and not high))
                else:
                    keep = self.accepted | (1 << self.bit_index) if high else self.accepted
                    trial = keep if self.bit_index == 0 else keep | (1 << (self.bit_index - 1))
                    self.state = TRIM_SETTLE
                    self.accepted = keep
                    self.trim_code = trial ^ 0x40
                    self.trim_write = 1
                    if self.bit_index == 0:
                        self.final_count = 1
                    else:
                        self.bit_index -= 1

        elif state == LOCK_COUNT:
            window = self.lock_window
            cycle = self.seq_cycle
            if window == GAP:
                self.seq_cycle = (cycle + 1) & 255
                if cycle == GAP_CYCLES - 1:
                    self.seq_cycle = 0
                    self.lock_window = TRAINED
                    self.freq_start = counted[4]
                return
            if self.judging == 1:
                self.judging = 2
                return
            if not self.judging:
                total, low, high, clean, _, limited = counted
                self.seq_cycle = (cycle + 1) & 255
                self.total += total
                self.low_margin += low
                self.high_margin += high
                self.clean = int(self.clean and clean)
                self.limit_seen = int(self.limit_seen or limited)
                if cycle == 255:
                    self.judging = 1
                return

            # the cycle that acts on the judgement, a cycle after the window's last count
            total, clean = self.total, self.clean
            passed = total >= (512 if window == TRAINED else 256)
            balanced = self.low_margin >= 0 and self.high_margin >= 0
            self.judging = 0
            self.total = self.low_margin = self.high_margin = 0
            self.clean = 1
            limit_seen, self.limit_seen = self.limit_seen, 0
            self.windows_done = (self.windows_done + 1) & 0xFFFF
            round_pass = self.round_pass
            self.round_pass = passed if window == RAISED else round_pass and passed
            if window == TRAINED:
                trained = (round_pass and passed and balanced and settled and not limit_seen
                           and (clean or not self.check_en))
                if trained and self.previous_pass:
                    self.set_locked = int(bool(clean))
                    self.set_tracking = int(not self.check_en)
                self.previous_pass = int(trained)
            if self.set_locked or self.set_tracking:
                self.state = IDLE
            elif expired:
                self.state = IDLE
                self.set_timeout = 1
            else:
                self.lock_window = RAISED if window == TRAINED else window + 1

    # interpolator lines: the applied code follows the loop's code one step a cycle, and at codes 0,
    # 16, 32 and 48, where one pair is empty, its quadrant line changes on an edge of its own

    def _step_interpolators(self, code):
        applied, quarter = self.applied, self.quarter
        difference = (code - applied) & 63
        down = difference >= 32
        if applied & 15 == 0 and (quarter == applied >> 4) == down:
            self.quarter = ((applied >> 4) - down) & 3
        elif down:
            self.applied = (applied - 1) & 63
        elif difference:
            self.applied = (applied + 1) & 63
        self.code = self.applied

    # one rising edge of clk_div4, then the link's samples for the next one, taken with the new
    # outputs as the harness takes them on the falling edge

    def _cycle(self, read=None, write=None):
        (read, write), self.port = self.port, (read, write)
        busy = self.state != IDLE
        trimming = self.state == TRIM_SETTLE or self.state == TRIM_COUNT
        locking = self.state == LOCK_COUNT
        start = start_trim = start_lock = clear = ones_restart = False
        if write is not None:
            addr, value = write
            start = addr == CTRL and value & START and not busy
            start_trim = start and (value >> 4) & 3 == SEQ_TRIM
            start_lock = start and (value >> 4) & 3 == SEQ_LOCK
            clear = addr == ERRORS
            ones_restart = addr == ONES_SEL
        if read is not None:
            self.rdata = self._register(read)

        # the integral holds while the data thresholds are moved and over the lock sequence's gap
        if locking:
            hold = self.lock_window != TRAINED
        else:
            hold = not trimming and self.margin != 0
        hold, self.held = self.held, int(hold)

        # detector and loop
        data, edges = self.data, self.edges
        changed = (((data << 1) | self.data_last) & 0xFF) ^ data
        late = (changed & ~(edges ^ data)).bit_count()
        transitions = changed.bit_count()
        early = transitions - late
        vote = (early > late) - (early < late)
        freq = self.freq
        self._step_interpolators(self.phase >> 10)
        if self.pi_override:
            self.phase = self.pi_code_set << 10
        elif self.loop_en:
            self.phase = (self.phase + self.step) & 0xFFFF
            if self.int_en and not hold:
                self.freq = saturate(freq + vote * self.integral, -FREQ_LIMIT - 1, FREQ_LIMIT)

        # the step is registered from the vote and the integral before its update, and the gains
        # take effect a cycle after they are written
        self.step = saturate(freq + vote * self.proportional, -1024, 1024)
        self.proportional = 1 << self.kp
        self.integral = 1 << self.ki

        # checker
        in_sync = self.sync
        mask, self.run_bit, self.run_length = RUNS[(self.run_bit * 9 + self.run_length) << 8 | data]
        if in_sync:
            wrong = PREDICTED[self.generator] ^ data
            mask |= wrong
            self.generator = FOLLOWING[self.generator]
            if wrong.bit_count() >= 4:
                self.sync = 0
        elif data >> 1:
            self.generator = LOADED[data]
            self.sync = 1
        if clear:
            self.errors = 0
            self.bits = 0
        elif self.pending_bits:
            self.errors = min(self.errors + self.pending, 0xFFFF)
            self.bits = min(self.bits + 8, 0xFFFFFFFF)
        self.pending, self.pending_bits = self.pending_mask.bit_count(), self.pending_enable
        self.pending_mask = mask if self.check_en else 0
        self.pending_enable = self.check_en

        # offset outputs with the data threshold move
        if locking:
            move = (0, self.lock_margin, -self.lock_margin, 0)[self.lock_window]
        else:
            move = 0 if trimming else self.margin
        move, self.move = self.move, move
        offset = self.offset
        sums, self.sums = self.sums, (offset[0] + move, offset[1] + move, offset[2], offset[3])
        out = [saturate(sums[0], -64, 63), saturate(sums[1], -64, 63), sums[2], sums[3]]
        if out != self.off_out:
            self.off_out = out
            self.off_dict = dict(zip(SLICERS, out))

        # sequencer, then the ones counter and the register block as they stood before it
        restart = ones_restart or self.seq_restart
        trim_write, trim_slicer, trim_code = self.trim_write, self.trim_slicer, self.trim_code
        source, ones_mask = ONES_MASKS[self.ones_source]
        self.ones_source = trim_slicer if trimming else self.ones_select
        # the sequencer sees the detector two registers late, and its settled and expired flags
        # are registered a cycle ahead of the judgement
        clean = int(bool(self.check_en and in_sync and not mask))
        limited = int(not -FREQ_LIMIT - 1 < freq < FREQ_LIMIT)
        counted = self.counted
        seen_early, seen_late, seen_clean, seen_freq, seen_limited = self.seen
        self.counted = (seen_early + seen_late, 5 * seen_late - 3 * seen_early, 5 * seen_early - 3 * seen_late,
                        seen_clean, seen_freq, seen_limited)
        self.seen = (early, late, clean, freq, limited)
        settled, self.settled, self.drift = (self.settled, int(abs(self.drift) <= SETTLED),
                                             counted[4] - self.freq_start)
        expired, self.expired, self.expired_pending = (self.expired, self.expired_pending,
                                                       int(((self.windows_done + 1) & 0xFFFF) >= self.timeout))
        self._sequence(start_trim, start_lock, counted, settled, expired)

        count, self.ones_count = self.ones_count, ((edges if source else data) & ones_mask).bit_count()
        if restart:
            self.ones_total = 0
            self.ones_cycle = 0
            self.ones_done = 0
        else:
            self.ones_done = int(self.ones_cycle == 255)
            if self.ones_done:
                self.ones = self.ones_total + count
                self.ones_total = 0
            else:
                self.ones_total += count
            self.ones_cycle = (self.ones_cycle + 1) & 255

        self.pi_code_set, self.pi_code_next = self.pi_code_next, self.pi_code_ahead
        self.loop_en, self.int_en = self.loop_en_next, self.int_en_next
        if write is not None:
            self._write(write[0], write[1], start_lock)
        if trim_write:
            offset[trim_slicer] = signed(trim_code, 7)
        # the flags rise on the edge that ends the sequence
        if start:
            self.locked = self.tracking = self.timed_out = self.trim_rail = 0
        else:
            self.locked |= self.set_locked
            self.tracking |= self.set_tracking
            self.timed_out |= self.set_timeout
            self.trim_rail |= self.set_rail

        self.data_last = data >> 7
        self.data, self.edges = self.next_data, self.next_edges
        self.cycles += 1
        if self.trace:
            self.trace_codes.append(self.code)
            self.trace_errors.append(self.errors)

        code = self.code
        self.next_data, self.next_edges = self.link.cycle(code, (code + 16) & 63, self.tap,
                                                          self.dly, self.off_dict)
