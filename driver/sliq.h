/* SLIQ bring-up driver */
#ifndef SLIQ_H
#define SLIQ_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define SLIQ_CTRL           0x00u
#define SLIQ_CHANNEL        0x04u
#define SLIQ_STATUS         0x08u
#define SLIQ_BAND           0x0Cu
#define SLIQ_TRIM           0x10u
#define SLIQ_COUNT          0x14u
#define SLIQ_OVERRIDE       0x18u
#define SLIQ_ID             0x1Cu
#define SLIQ_CODES          0x20u
#define SLIQ_OVERRIDE_CODES 0x24u
#define SLIQ_RERUN          0x28u

/* CTRL */
#define SLIQ_CTRL_ENABLE      (1u << 0)
#define SLIQ_CTRL_AUTO_RELOCK (1u << 1)
#define SLIQ_CTRL_TRIM_BYPASS (1u << 2)
#define SLIQ_CTRL_BAND_OVR    (1u << 3)
#define SLIQ_CTRL_TRIM_OVR    (1u << 4)

/* STATUS */
#define SLIQ_STATUS_LOCKED          (1u << 0)
#define SLIQ_STATUS_LOSS_OF_LOCK    (1u << 1)
#define SLIQ_STATUS_BAND_FAIL       (1u << 2)
#define SLIQ_STATUS_TRIM_SAT        (1u << 3)
#define SLIQ_STATUS_TRIM_DONE       (1u << 4)
#define SLIQ_STATUS_STATE_SHIFT     8
#define SLIQ_STATUS_STATE_MASK      (0x7u << SLIQ_STATUS_STATE_SHIFT)
#define SLIQ_STATUS_SATURATED_SHIFT 16
#define SLIQ_STATUS_SATURATED_MASK  (0x1Fu << SLIQ_STATUS_SATURATED_SHIFT)

/* TRIM */
#define SLIQ_TRIM_C_SHIFT  0
#define SLIQ_TRIM_QA_SHIFT 8
#define SLIQ_TRIM_QB_SHIFT 16

/* OVERRIDE */
#define SLIQ_OVERRIDE_BAND_SHIFT 0
#define SLIQ_OVERRIDE_C_SHIFT    8

/* CODES and OVERRIDE_CODES */
#define SLIQ_CODES_T180_SHIFT 0
#define SLIQ_CODES_T270_SHIFT 8
#define SLIQ_CODES_U180_SHIFT 16
#define SLIQ_CODES_K_SHIFT    24

#define SLIQ_ID_VALUE        0x534C4951u
#define SLIQ_CHANNEL_LOWEST  10u
#define SLIQ_CHANNEL_HIGHEST 13u
#define SLIQ_BANDS           16u
#define SLIQ_LOOPS           5u

/* Suggested budgets for the waits. A start locks within 3.53 us on the band it searched, or
   5.93 us on the alternate after a timeout, and one that cannot lock sets BAND_FAIL by 5.93 us.
   The longest calibration takes 24.7 us after lock. */
#define SLIQ_POLL_NS              256u
#define SLIQ_LOCK_WAIT_NS         6400u
#define SLIQ_CALIBRATION_WAIT_NS  25000u

enum sliq_state {
    SLIQ_STATE_OFF = 0,
    SLIQ_STATE_PRESET = 1,
    SLIQ_STATE_SEARCH = 2,
    SLIQ_STATE_ACQUIRE = 3,
    SLIQ_STATE_TRIM = 4,
    SLIQ_STATE_LOCKED = 5,
    SLIQ_STATE_LOST = 6,
    SLIQ_STATE_FAIL = 7
};

/* trim loops, in the order the calibration runs them */
enum sliq_loop {
    SLIQ_LOOP_DELAY180 = 0,
    SLIQ_LOOP_RING = 1,
    SLIQ_LOOP_DELAY270 = 2,
    SLIQ_LOOP_DUTY180 = 3,
    SLIQ_LOOP_WCK = 4
};

enum sliq_error {
    SLIQ_OK = 0,
    SLIQ_ERR_ARGUMENT = -1,
    SLIQ_ERR_BUS = -2,
    SLIQ_ERR_ID = -3,
    SLIQ_ERR_TIMEOUT = -4,
    SLIQ_ERR_STATE = -5,
    SLIQ_ERR_BAND_FAIL = -6,
    SLIQ_ERR_LOSS_OF_LOCK = -7,
    SLIQ_ERR_SATURATED_DELAY180 = -8,
    SLIQ_ERR_SATURATED_RING = -9,
    SLIQ_ERR_SATURATED_DELAY270 = -10,
    SLIQ_ERR_SATURATED_DUTY180 = -11,
    SLIQ_ERR_SATURATED_WCK = -12
};

#define SLIQ_ERR_SATURATED(loop) (SLIQ_ERR_SATURATED_DELAY180 - (int)(loop))

/* Bus hooks of the integrator. Offsets are the block's own byte addresses. write32 returns
   nonzero when the transfer ended with pslverr, or 0 where the bus cannot tell. */
struct sliq_bus {
    uint32_t (*read32)(void *context, uint32_t offset);
    int (*write32)(void *context, uint32_t offset, uint32_t value);
    void (*delay_ns)(void *context, uint32_t ns);
    void *context;
};

struct sliq {
    struct sliq_bus bus;
    uint32_t poll_ns;
};

/* two's complement codes, as CODES and TRIM hold them */
struct sliq_codes {
    int t180;
    int c;
    int t270;
    int u180;
    int k;
};

int sliq_init(struct sliq *device, const struct sliq_bus *bus);
unsigned sliq_polls(const struct sliq *device, uint32_t ns);

int sliq_enable(struct sliq *device, unsigned channel, uint32_t options);
int sliq_set_channel(struct sliq *device, unsigned channel);
int sliq_wait_lock(struct sliq *device, unsigned polls);
int sliq_wait_calibration(struct sliq *device, unsigned polls);
int sliq_rerun(struct sliq *device, unsigned loop, unsigned polls);
/* codes may be NULL, which writes every override code as 0 */
int sliq_set_overrides(struct sliq *device, unsigned band, const struct sliq_codes *codes);
int sliq_power_down(struct sliq *device, unsigned polls);

int sliq_read_status(struct sliq *device, uint32_t *status);
int sliq_check(struct sliq *device);
int sliq_clear_loss_of_lock(struct sliq *device);
int sliq_read_band(struct sliq *device, unsigned *band);
int sliq_read_codes(struct sliq *device, struct sliq_codes *codes);
int sliq_read_saturated(struct sliq *device, unsigned *loops);

const char *sliq_error_name(int error);

#ifdef __cplusplus
}
#endif

#endif
