/* SLIQ bring-up driver */
#include "sliq.h"

#include <stddef.h>

#define CTRL_OPTIONS (SLIQ_CTRL_AUTO_RELOCK | SLIQ_CTRL_TRIM_BYPASS | SLIQ_CTRL_BAND_OVR | SLIQ_CTRL_TRIM_OVR)
#define TRIM_SKIPPED (SLIQ_CTRL_TRIM_BYPASS | SLIQ_CTRL_TRIM_OVR)

/* bus access */
static int usable(const struct sliq *device)
{
    return device != NULL && device->bus.read32 != NULL && device->bus.write32 != NULL
        && device->bus.delay_ns != NULL;
}

static uint32_t read_register(struct sliq *device, uint32_t offset)
{
    return device->bus.read32(device->bus.context, offset);
}

static int write_register(struct sliq *device, uint32_t offset, uint32_t value)
{
    return device->bus.write32(device->bus.context, offset, value) ? SLIQ_ERR_BUS : SLIQ_OK;
}

static void delay_poll(struct sliq *device)
{
    device->bus.delay_ns(device->bus.context, device->poll_ns);
}

/* fields */
static unsigned state_of(uint32_t status)
{
    return (status & SLIQ_STATUS_STATE_MASK) >> SLIQ_STATUS_STATE_SHIFT;
}

static int signed_field(uint32_t word, unsigned shift, unsigned width)
{
    uint32_t field = (word >> shift) & ((1u << width) - 1u);
    int value = (int)field;

    if (field & (1u << (width - 1u)))
        value -= (int)(1u << width);
    return value;
}

static uint32_t code_field(int code, unsigned shift, unsigned width)
{
    return ((uint32_t)code & ((1u << width) - 1u)) << shift;
}

static int in_range(int code, int lowest, int highest)
{
    return code >= lowest && code <= highest;
}

static int saturation(uint32_t status)
{
    unsigned loops = (status & SLIQ_STATUS_SATURATED_MASK) >> SLIQ_STATUS_SATURATED_SHIFT;
    unsigned loop;

    for (loop = 0; loop < SLIQ_LOOPS; loop++)
        if (loops & (1u << loop))
            return SLIQ_ERR_SATURATED(loop);
    return SLIQ_OK;
}

/* set-up */
int sliq_init(struct sliq *device, const struct sliq_bus *bus)
{
    if (device == NULL || bus == NULL)
        return SLIQ_ERR_ARGUMENT;
    device->bus = *bus;
    device->poll_ns = SLIQ_POLL_NS;
    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;

    if (read_register(device, SLIQ_ID) != SLIQ_ID_VALUE)
        return SLIQ_ERR_ID;
    return SLIQ_OK;
}

unsigned sliq_polls(const struct sliq *device, uint32_t ns)
{
    uint64_t poll_ns;

    if (device == NULL || device->poll_ns == 0)
        return 1;
    poll_ns = device->poll_ns;
    return (unsigned)(((uint64_t)ns + poll_ns - 1) / poll_ns) + 1;
}

/* start and channel */
int sliq_enable(struct sliq *device, unsigned channel, uint32_t options)
{
    int error;

    if (!usable(device) || channel < SLIQ_CHANNEL_LOWEST || channel > SLIQ_CHANNEL_HIGHEST
        || (options & ~CTRL_OPTIONS))
        return SLIQ_ERR_ARGUMENT;

    /* In OFF the CHANNEL write only sets the divider. Once enabled, it restarts the sequence. */
    error = write_register(device, SLIQ_CHANNEL, channel);
    if (error == SLIQ_OK)
        error = write_register(device, SLIQ_CTRL, SLIQ_CTRL_ENABLE | options);
    if (error == SLIQ_OK)
        error = sliq_clear_loss_of_lock(device);
    return error;
}

int sliq_set_channel(struct sliq *device, unsigned channel)
{
    int error;

    if (!usable(device) || channel < SLIQ_CHANNEL_LOWEST || channel > SLIQ_CHANNEL_HIGHEST)
        return SLIQ_ERR_ARGUMENT;

    error = write_register(device, SLIQ_CHANNEL, channel);
    if (error == SLIQ_OK)
        error = sliq_clear_loss_of_lock(device);
    return error;
}

/* waits */
/* One read of STATUS in a wait, after a poll delay unless it is the first. */
static int poll_status(struct sliq *device, unsigned poll, uint32_t *status)
{
    if (poll)
        delay_poll(device);
    *status = read_register(device, SLIQ_STATUS);
    if (state_of(*status) == SLIQ_STATE_OFF)
        return SLIQ_ERR_STATE;
    if (*status & SLIQ_STATUS_BAND_FAIL)
        return SLIQ_ERR_BAND_FAIL;
    return SLIQ_OK;
}

int sliq_wait_lock(struct sliq *device, unsigned polls)
{
    unsigned poll;

    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;

    for (poll = 0; poll < polls; poll++) {
        uint32_t status;
        int error = poll_status(device, poll, &status);

        if (error)
            return error;
        if (status & SLIQ_STATUS_LOCKED)
            return SLIQ_OK;
    }
    return SLIQ_ERR_TIMEOUT;
}

int sliq_wait_calibration(struct sliq *device, unsigned polls)
{
    uint32_t ctrl;
    unsigned poll;

    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;
    ctrl = read_register(device, SLIQ_CTRL);
    if (!(ctrl & SLIQ_CTRL_ENABLE))
        return SLIQ_ERR_STATE;

    for (poll = 0; poll < polls; poll++) {
        uint32_t status;
        int error = poll_status(device, poll, &status);

        if (error)
            return error;
        if (status & SLIQ_STATUS_LOSS_OF_LOCK)
            return SLIQ_ERR_LOSS_OF_LOCK;
        if (!(status & SLIQ_STATUS_LOCKED))
            continue;

        /* With a trim override the codes are loaded at lock and TRIM_DONE stays low. */
        if (ctrl & TRIM_SKIPPED)
            return SLIQ_OK;
        if (status & SLIQ_STATUS_TRIM_DONE)
            return saturation(status);
    }
    return SLIQ_ERR_TIMEOUT;
}

int sliq_rerun(struct sliq *device, unsigned loop, unsigned polls)
{
    uint32_t ctrl;
    uint32_t status;

    if (!usable(device) || loop >= SLIQ_LOOPS)
        return SLIQ_ERR_ARGUMENT;

    ctrl = read_register(device, SLIQ_CTRL);
    status = read_register(device, SLIQ_STATUS);
    if (status & SLIQ_STATUS_LOSS_OF_LOCK)
        return SLIQ_ERR_LOSS_OF_LOCK;
    if (!(ctrl & SLIQ_CTRL_ENABLE) || (ctrl & TRIM_SKIPPED) || state_of(status) != SLIQ_STATE_LOCKED)
        return SLIQ_ERR_STATE;

    /* A refused write means the state moved since the read. Once taken, the sequencer clears
       TRIM_DONE one edge after the write lands, so the wait's first read, a whole APB transfer
       later, cannot see the last run's TRIM_DONE. */
    if (write_register(device, SLIQ_RERUN, loop) != SLIQ_OK)
        return SLIQ_ERR_STATE;
    return sliq_wait_calibration(device, polls);
}

/* overrides */
int sliq_set_overrides(struct sliq *device, unsigned band, const struct sliq_codes *codes)
{
    struct sliq_codes zero = {0, 0, 0, 0, 0};
    uint32_t override;
    uint32_t packed;
    int error;

    if (codes == NULL)
        codes = &zero;
    if (!usable(device) || band >= SLIQ_BANDS || !in_range(codes->t180, -32, 31) || !in_range(codes->c, -15, 15)
        || !in_range(codes->t270, -32, 31) || !in_range(codes->u180, -32, 31) || !in_range(codes->k, -16, 15))
        return SLIQ_ERR_ARGUMENT;

    override = (uint32_t)band << SLIQ_OVERRIDE_BAND_SHIFT | code_field(codes->c, SLIQ_OVERRIDE_C_SHIFT, 5);
    packed = code_field(codes->t180, SLIQ_CODES_T180_SHIFT, 6) | code_field(codes->t270, SLIQ_CODES_T270_SHIFT, 6)
        | code_field(codes->u180, SLIQ_CODES_U180_SHIFT, 6) | code_field(codes->k, SLIQ_CODES_K_SHIFT, 5);
    error = write_register(device, SLIQ_OVERRIDE, override);
    if (error == SLIQ_OK)
        error = write_register(device, SLIQ_OVERRIDE_CODES, packed);
    return error;
}

/* power down */
int sliq_power_down(struct sliq *device, unsigned polls)
{
    unsigned poll;
    int error;

    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;
    error = write_register(device, SLIQ_CTRL, 0);
    if (error != SLIQ_OK)
        return error;

    for (poll = 0; poll < polls; poll++) {
        if (poll)
            delay_poll(device);
        if (state_of(read_register(device, SLIQ_STATUS)) == SLIQ_STATE_OFF)
            return SLIQ_OK;
    }
    return SLIQ_ERR_TIMEOUT;
}

/* read-back */
int sliq_read_status(struct sliq *device, uint32_t *status)
{
    if (!usable(device) || status == NULL)
        return SLIQ_ERR_ARGUMENT;
    *status = read_register(device, SLIQ_STATUS);
    return SLIQ_OK;
}

int sliq_check(struct sliq *device)
{
    uint32_t status;

    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;
    status = read_register(device, SLIQ_STATUS);
    if (status & SLIQ_STATUS_BAND_FAIL)
        return SLIQ_ERR_BAND_FAIL;
    if (status & SLIQ_STATUS_LOSS_OF_LOCK)
        return SLIQ_ERR_LOSS_OF_LOCK;
    return saturation(status);
}

int sliq_clear_loss_of_lock(struct sliq *device)
{
    if (!usable(device))
        return SLIQ_ERR_ARGUMENT;
    return write_register(device, SLIQ_STATUS, SLIQ_STATUS_LOSS_OF_LOCK);
}

int sliq_read_band(struct sliq *device, unsigned *band)
{
    if (!usable(device) || band == NULL)
        return SLIQ_ERR_ARGUMENT;
    *band = read_register(device, SLIQ_BAND) & (SLIQ_BANDS - 1u);
    return SLIQ_OK;
}

int sliq_read_codes(struct sliq *device, struct sliq_codes *codes)
{
    uint32_t packed;
    uint32_t trim;

    if (!usable(device) || codes == NULL)
        return SLIQ_ERR_ARGUMENT;
    packed = read_register(device, SLIQ_CODES);
    trim = read_register(device, SLIQ_TRIM);

    codes->t180 = signed_field(packed, SLIQ_CODES_T180_SHIFT, 6);
    codes->c = signed_field(trim, SLIQ_TRIM_C_SHIFT, 5);
    codes->t270 = signed_field(packed, SLIQ_CODES_T270_SHIFT, 6);
    codes->u180 = signed_field(packed, SLIQ_CODES_U180_SHIFT, 6);
    codes->k = signed_field(packed, SLIQ_CODES_K_SHIFT, 5);
    return SLIQ_OK;
}

int sliq_read_saturated(struct sliq *device, unsigned *loops)
{
    if (!usable(device) || loops == NULL)
        return SLIQ_ERR_ARGUMENT;
    *loops = (read_register(device, SLIQ_STATUS) & SLIQ_STATUS_SATURATED_MASK) >> SLIQ_STATUS_SATURATED_SHIFT;
    return SLIQ_OK;
}

const char *sliq_error_name(int error)
{
    switch (error) {
    case SLIQ_OK: return "ok";
    case SLIQ_ERR_ARGUMENT: return "bad argument";
    case SLIQ_ERR_BUS: return "bus error";
    case SLIQ_ERR_ID: return "ID register does not read SLIQ";
    case SLIQ_ERR_TIMEOUT: return "poll count ran out";
    case SLIQ_ERR_STATE: return "not in a state that allows it";
    case SLIQ_ERR_BAND_FAIL: return "band fail";
    case SLIQ_ERR_LOSS_OF_LOCK: return "loss of lock";
    case SLIQ_ERR_SATURATED_DELAY180: return "delay180 loop saturated";
    case SLIQ_ERR_SATURATED_RING: return "ring loop saturated";
    case SLIQ_ERR_SATURATED_DELAY270: return "delay270 loop saturated";
    case SLIQ_ERR_SATURATED_DUTY180: return "duty180 loop saturated";
    case SLIQ_ERR_SATURATED_WCK: return "wck loop saturated";
    default: return "unknown error";
    }
}
