#ifndef RX_TRAIN_H
#define RX_TRAIN_H

#include <stddef.h>
#include <stdint.h>

enum rx_register {
    RX_CTRL = 0x00,
    RX_STATUS = 0x01,
    RX_PI_CODE = 0x02,
    RX_FFE = 0x03,
    RX_OFFSET_DE = 0x04,
    RX_OFFSET_DO = 0x05,
    RX_OFFSET_EE = 0x06,
    RX_OFFSET_EO = 0x07,
    RX_LOOP_GAIN = 0x08,
    RX_TIMEOUT = 0x09,
    RX_ERRORS = 0x0A,
    RX_BITS_LO = 0x0B,
    RX_BITS_HI = 0x0C,
    RX_ONES = 0x0D,
    RX_ONES_SEL = 0x0E,
    RX_FREQ = 0x0F,
    RX_MARGIN = 0x10,
    RX_LOCK_MARGIN = 0x11
};

enum rx_result {
    RX_OK = 0,
    RX_TRIM_RAIL = 1,
    RX_LOCK_TIMEOUT = 2,
    RX_SEQUENCE_STUCK = 3,
    RX_NOT_LOCKED = 4,
    RX_BAD_ARGUMENT = 5,
    RX_LINK_FAILED = 6
};

enum rx_failure {
    RX_FAILURE_ERRORS = 0x01,
    RX_FAILURE_NO_SYNC = 0x02,
    RX_FAILURE_FLAT = 0x04,
    RX_FAILURE_PICKED_ERRORS = 0x08
};

#define RX_SLICERS 4
#define RX_TAPS 16
#define RX_DELAYS 8
#define RX_PI_READS 32

struct rx_hooks {
    uint16_t (*read)(void *context, uint8_t addr);
    void (*write)(void *context, uint8_t addr, uint16_t value);
    void (*wait)(void *context, uint32_t cycles);
    void *context;
};

struct rx_training {
    /* offset trim, slicers in the order de, do, ee, eo */
    int8_t trim_low[RX_SLICERS];
    int8_t trim_high[RX_SLICERS];
    int8_t rail_slicer;
    int8_t rail_tap;

    /* bring-up and sweep */
    uint8_t tap;
    uint8_t dly;
    int8_t offset[RX_SLICERS];
    uint8_t pi_code;
    uint8_t pi_reads[RX_PI_READS];
    uint8_t margin;
    uint16_t status;
    uint16_t errors_up[RX_TAPS][RX_DELAYS];
    uint16_t errors_down[RX_TAPS][RX_DELAYS];
    uint32_t best_score;
    uint16_t best_count;
    uint16_t final_errors;

    /* link check */
    uint16_t bring_up_errors;
    uint16_t picked_errors;
    uint8_t failure;
};

int rx_train_trim(const struct rx_hooks *hooks, struct rx_training *result);
int rx_train_link(const struct rx_hooks *hooks, struct rx_training *result);
int8_t rx_offset_at_tap(int8_t low, int8_t high, unsigned tap);
size_t rx_training_size(void);

#endif
