#include "rx_train.h"

#include <string.h>

#define CTRL_LOOP_EN 0x01
#define CTRL_INT_EN 0x02
#define CTRL_CHECK_EN 0x04
#define CTRL_START 0x08
#define CTRL_SEQ_TRIM 0x10
#define CTRL_SEQ_LOCK 0x20

#define STATUS_LOCKED 0x01
#define STATUS_TIMEOUT 0x02
#define STATUS_SYNC 0x04
#define STATUS_BUSY 0x08
#define STATUS_TRIM_RAIL 0x10

#define TAP_LOW 0
#define TAP_HIGH (RX_TAPS - 1)
#define TAP_START 8
#define DLY_START 4

#define LOOP_GAIN 0x17
#define LOCK_TIMEOUT 0x40
#define LOCK_MARGIN 6

#define POLL_CYCLES 64
#define FLAG_CYCLES 4
#define TRIM_POLLS 64
#define SETTLE_CYCLES 64
#define MARGIN_SETTLE_CYCLES 8
#define RECENTRE_CYCLES 32
#define WINDOW_CYCLES 256
#define FINAL_CYCLES 4096
#define PI_READ_SPACING 8

#define MARGIN_FIRST 2
#define MARGIN_STEP 2
#define MARGIN_LAST 62

static const uint8_t offset_registers[RX_SLICERS] = {
    RX_OFFSET_DE, RX_OFFSET_DO, RX_OFFSET_EE, RX_OFFSET_EO
};

static uint16_t reg_read(const struct rx_hooks *hooks, uint8_t addr)
{
    return hooks->read(hooks->context, addr);
}

static void reg_write(const struct rx_hooks *hooks, uint8_t addr, uint16_t value)
{
    hooks->write(hooks->context, addr, value);
}

static void wait_cycles(const struct rx_hooks *hooks, uint32_t cycles)
{
    hooks->wait(hooks->context, cycles);
}

static int floor_div(int numerator, int denominator)
{
    int quotient = numerator / denominator;

    if ((numerator % denominator != 0) && ((numerator < 0) != (denominator < 0)))
        quotient--;
    return quotient;
}

/* the post-tap DAC is binary with equal steps, so the tap-dependent offset is linear in the code */
int8_t rx_offset_at_tap(int8_t low, int8_t high, unsigned tap)
{
    int span = TAP_HIGH - TAP_LOW;
    int scaled = low * span + (high - low) * (int)(tap - TAP_LOW);
    int value = floor_div(2 * scaled + span, 2 * span);

    if (value < -64)
        value = -64;
    if (value > 63)
        value = 63;
    return (int8_t)value;
}

static int8_t code_from_field(uint16_t value)
{
    return (int8_t)(((value & 0x7F) ^ 0x40) - 0x40);
}

/* the flags are read again a few cycles after busy falls, because they may follow it by a cycle */
static int poll_idle(const struct rx_hooks *hooks, unsigned polls, uint16_t *status)
{
    for (unsigned poll = 0; poll < polls; poll++) {
        wait_cycles(hooks, POLL_CYCLES);
        *status = reg_read(hooks, RX_STATUS);
        if (!(*status & STATUS_BUSY)) {
            wait_cycles(hooks, FLAG_CYCLES);
            *status = reg_read(hooks, RX_STATUS);
            return RX_OK;
        }
    }
    return RX_SEQUENCE_STUCK;
}

static void write_offsets(const struct rx_hooks *hooks, const struct rx_training *result,
                          unsigned tap, int8_t *applied)
{
    for (int slicer = 0; slicer < RX_SLICERS; slicer++) {
        int8_t code = rx_offset_at_tap(result->trim_low[slicer], result->trim_high[slicer], tap);

        reg_write(hooks, offset_registers[slicer], (uint16_t)(code & 0x7F));
        if (applied)
            applied[slicer] = code;
    }
}

/* a moved data threshold misreads bits, and the detector then votes late on the false transitions
   whatever the sign of the move; the integral path is held over every such window so that it cannot
   wind up past the step clamp, and each window ends with a spell at zero margin */
static void hold_integral(const struct rx_hooks *hooks, int hold)
{
    reg_write(hooks, RX_CTRL, hold ? CTRL_LOOP_EN | CTRL_CHECK_EN
                                   : CTRL_LOOP_EN | CTRL_INT_EN | CTRL_CHECK_EN);
}

static uint16_t count_errors(const struct rx_hooks *hooks, uint32_t cycles)
{
    reg_write(hooks, RX_ERRORS, 0);
    wait_cycles(hooks, cycles);
    return reg_read(hooks, RX_ERRORS);
}

static uint16_t errors_at_margin(const struct rx_hooks *hooks, int margin)
{
    reg_write(hooks, RX_MARGIN, (uint16_t)(margin & 0x7F));
    wait_cycles(hooks, MARGIN_SETTLE_CYCLES);
    uint16_t errors = count_errors(hooks, WINDOW_CYCLES);

    reg_write(hooks, RX_MARGIN, 0);
    wait_cycles(hooks, RECENTRE_CYCLES);
    return errors;
}

static int trim_at_tap(const struct rx_hooks *hooks, struct rx_training *result, unsigned tap,
                       int8_t *codes)
{
    uint16_t status = 0;

    reg_write(hooks, RX_FFE, (uint16_t)(tap | (DLY_START << 4)));
    for (int slicer = 0; slicer < RX_SLICERS; slicer++) {
        reg_write(hooks, RX_ONES_SEL, (uint16_t)slicer);
        reg_write(hooks, RX_CTRL, CTRL_START | CTRL_SEQ_TRIM);
        int outcome = poll_idle(hooks, TRIM_POLLS, &status);

        result->status = status;
        if (outcome != RX_OK)
            return outcome;
        codes[slicer] = code_from_field(reg_read(hooks, offset_registers[slicer]));
        if (status & STATUS_TRIM_RAIL) {
            result->rail_slicer = (int8_t)slicer;
            result->rail_tap = (int8_t)tap;
            return RX_TRIM_RAIL;
        }
    }
    return RX_OK;
}

int rx_train_trim(const struct rx_hooks *hooks, struct rx_training *result)
{
    int outcome;

    if (!hooks || !hooks->read || !hooks->write || !hooks->wait || !result)
        return RX_BAD_ARGUMENT;
    memset(result->trim_low, 0, sizeof result->trim_low);
    memset(result->trim_high, 0, sizeof result->trim_high);
    result->rail_slicer = -1;
    result->rail_tap = -1;

    reg_write(hooks, RX_CTRL, 0);
    reg_write(hooks, RX_MARGIN, 0);

    outcome = trim_at_tap(hooks, result, TAP_LOW, result->trim_low);
    if (outcome != RX_OK)
        return outcome;
    return trim_at_tap(hooks, result, TAP_HIGH, result->trim_high);
}

static int bring_up(const struct rx_hooks *hooks, struct rx_training *result)
{
    uint16_t status = 0;
    unsigned polls = (LOCK_TIMEOUT * 256u) / POLL_CYCLES + 4;

    reg_write(hooks, RX_CTRL, 0);
    reg_write(hooks, RX_MARGIN, 0);
    reg_write(hooks, RX_FFE, (uint16_t)(TAP_START | (DLY_START << 4)));
    write_offsets(hooks, result, TAP_START, NULL);
    reg_write(hooks, RX_LOOP_GAIN, LOOP_GAIN);
    reg_write(hooks, RX_TIMEOUT, LOCK_TIMEOUT);
    reg_write(hooks, RX_LOCK_MARGIN, LOCK_MARGIN);
    reg_write(hooks, RX_CTRL, CTRL_CHECK_EN | CTRL_START | CTRL_SEQ_LOCK);

    int outcome = poll_idle(hooks, polls, &status);

    result->status = status;
    if (outcome != RX_OK)
        return outcome;
    if (status & STATUS_TIMEOUT)
        return RX_LOCK_TIMEOUT;
    if (!(status & STATUS_LOCKED))
        return RX_NOT_LOCKED;
    reg_write(hooks, RX_CTRL, CTRL_LOOP_EN | CTRL_INT_EN | CTRL_CHECK_EN);
    return RX_OK;
}

/* a window with errors is counted once more at the same margin and sign, and the errors are
   confirmed only if that second window shows errors too. One stray error would otherwise end the
   margin search early and leave most cells tied in the sweep. */
static int confirmed_at_margin(const struct rx_hooks *hooks, int margin)
{
    return errors_at_margin(hooks, margin) && errors_at_margin(hooks, margin);
}

/* step the margin out until the bring-up codes show confirmed errors, so that better codes still
   rank. When the bring-up codes already show confirmed errors at zero margin the margin stays 0,
   and the sweep ranks the cells on their errors at the unmoved thresholds. */
static uint8_t find_margin(const struct rx_hooks *hooks, struct rx_training *result)
{
    int margin = 0;

    hold_integral(hooks, 1);
    uint16_t first = count_errors(hooks, WINDOW_CYCLES);
    uint16_t second = first ? count_errors(hooks, WINDOW_CYCLES) : 0;

    result->bring_up_errors = (uint16_t)(first + second);
    if (!second) {
        for (margin = MARGIN_FIRST; margin < MARGIN_LAST; margin += MARGIN_STEP) {
            if (confirmed_at_margin(hooks, margin) || confirmed_at_margin(hooks, -margin))
                break;
        }
    }
    hold_integral(hooks, 0);
    return (uint8_t)margin;
}

static void sweep(const struct rx_hooks *hooks, struct rx_training *result)
{
    int margin = result->margin;

    for (unsigned tap = 0; tap < RX_TAPS; tap++) {
        write_offsets(hooks, result, tap, NULL);
        for (unsigned step = 0; step < RX_DELAYS; step++) {
            /* serpentine order keeps every delay change to one code */
            unsigned dly = (tap & 1) ? RX_DELAYS - 1 - step : step;

            reg_write(hooks, RX_FFE, (uint16_t)(tap | (dly << 4)));
            wait_cycles(hooks, SETTLE_CYCLES);
            hold_integral(hooks, 1);
            result->errors_up[tap][dly] = errors_at_margin(hooks, margin);
            result->errors_down[tap][dly] = errors_at_margin(hooks, -margin);
            hold_integral(hooks, 0);
        }
    }
}

static int distance_out(uint8_t best[RX_TAPS][RX_DELAYS], int tap, int dly)
{
    int reach = RX_TAPS > RX_DELAYS ? RX_TAPS : RX_DELAYS;

    for (int radius = 1; radius <= reach; radius++) {
        for (int t = tap - radius; t <= tap + radius; t++) {
            for (int d = dly - radius; d <= dly + radius; d++) {
                if (t < 0 || t >= RX_TAPS || d < 0 || d >= RX_DELAYS || !best[t][d])
                    return radius;
            }
        }
    }
    return reach + 1;
}

static uint32_t integer_sqrt(uint32_t value)
{
    uint32_t root = 0;

    while ((root + 1) * (root + 1) <= value)
        root++;
    return root;
}

/* the best region takes every cell within two standard deviations of the lowest error count, and
   the pick is the cell deepest inside it, the region's centroid breaking ties */
static void pick(struct rx_training *result)
{
    uint8_t best[RX_TAPS][RX_DELAYS];
    uint32_t lowest = UINT32_MAX;
    uint32_t bound;
    int count = 0, tap_sum = 0, dly_sum = 0;

    for (int tap = 0; tap < RX_TAPS; tap++)
        for (int dly = 0; dly < RX_DELAYS; dly++) {
            uint32_t score = (uint32_t)result->errors_up[tap][dly] + result->errors_down[tap][dly];

            if (score < lowest)
                lowest = score;
        }
    bound = lowest + 2 * integer_sqrt(lowest) + 2;
    for (int tap = 0; tap < RX_TAPS; tap++)
        for (int dly = 0; dly < RX_DELAYS; dly++) {
            uint32_t score = (uint32_t)result->errors_up[tap][dly] + result->errors_down[tap][dly];

            best[tap][dly] = score <= bound;
            if (best[tap][dly]) {
                count++;
                tap_sum += tap;
                dly_sum += dly;
            }
        }

    int deepest = -1;
    long nearest = 0;

    for (int tap = 0; tap < RX_TAPS; tap++)
        for (int dly = 0; dly < RX_DELAYS; dly++) {
            if (!best[tap][dly])
                continue;
            int depth = distance_out(best, tap, dly);
            long tap_error = (long)tap * count - tap_sum;
            long dly_error = (long)dly * count - dly_sum;
            long spread = tap_error * tap_error + dly_error * dly_error;

            if (depth > deepest || (depth == deepest && spread < nearest)) {
                deepest = depth;
                nearest = spread;
                result->tap = (uint8_t)tap;
                result->dly = (uint8_t)dly;
            }
        }
    result->best_score = lowest;
    result->best_count = (uint16_t)count;
}

static void read_pi_code(const struct rx_hooks *hooks, struct rx_training *result)
{
    int first = -1, sum = 0;

    for (int index = 0; index < RX_PI_READS; index++) {
        wait_cycles(hooks, PI_READ_SPACING);
        int code = reg_read(hooks, RX_PI_CODE) & 0x3F;

        result->pi_reads[index] = (uint8_t)code;
        if (first < 0)
            first = code;
        sum += ((code - first + 32) & 63) - 32;
    }
    int mean = first + floor_div(2 * sum + RX_PI_READS, 2 * RX_PI_READS);

    result->pi_code = (uint8_t)(mean & 63);
}

int rx_train_link(const struct rx_hooks *hooks, struct rx_training *result)
{
    int outcome;

    if (!hooks || !hooks->read || !hooks->write || !hooks->wait || !result)
        return RX_BAD_ARGUMENT;
    memset(result->errors_up, 0, sizeof result->errors_up);
    memset(result->errors_down, 0, sizeof result->errors_down);
    result->bring_up_errors = 0;
    result->picked_errors = 0;
    result->failure = 0;

    outcome = bring_up(hooks, result);
    if (outcome != RX_OK)
        return outcome;

    result->margin = find_margin(hooks, result);
    sweep(hooks, result);
    pick(result);

    /* errors already counted at zero margin on the picked codes, in the sweep or at bring-up */
    if (!result->margin)
        result->picked_errors = result->errors_up[result->tap][result->dly]
                                + result->errors_down[result->tap][result->dly];
    if (result->tap == TAP_START && result->dly == DLY_START)
        result->picked_errors += result->bring_up_errors;

    write_offsets(hooks, result, result->tap, result->offset);
    reg_write(hooks, RX_FFE, (uint16_t)(result->tap | (result->dly << 4)));
    wait_cycles(hooks, SETTLE_CYCLES);
    result->final_errors = count_errors(hooks, FINAL_CYCLES);
    read_pi_code(hooks, result);
    result->status = reg_read(hooks, RX_STATUS);

    /* a grid that scores every cell alike ranks nothing, as on an inverted link, but a grid
       without errors is a clean link */
    if (result->final_errors)
        result->failure |= RX_FAILURE_ERRORS;
    if (result->picked_errors)
        result->failure |= RX_FAILURE_PICKED_ERRORS;
    if (!(result->status & STATUS_SYNC))
        result->failure |= RX_FAILURE_NO_SYNC;
    if (result->best_count == RX_TAPS * RX_DELAYS && result->best_score)
        result->failure |= RX_FAILURE_FLAT;
    return result->failure ? RX_LINK_FAILED : RX_OK;
}

size_t rx_training_size(void)
{
    return sizeof(struct rx_training);
}
