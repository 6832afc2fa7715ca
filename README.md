# SLIQ

SLIQ is a quadrature clock generator for an LPDDR PHY, built on the ASAP7 FinFET kit at 0.7 V. A
charge-pump loop multiplies a 250 MHz reference by 10 to 13 onto a four-stage differential ring of
skewed P-latch cells, which runs at 2.5 to 3.25 GHz and gives eight taps 45° apart. The 0° and 90°
taps feed three NAND2 gates that form their XNOR (with the 180° and 270° taps as their
complements), so the write clock for the serializers comes out at twice the ring frequency, 5.0
to 6.5 GHz. Each tap buffer switches where a differential pair of ring nodes crosses, so the
phases keep 50% duty although a single ring node does not. The 0°, 90°, 180° and 270° taps go out as the
quadrature phases for strobe placement. A calibration of five loops trims them after lock: a
quadrature sensor reads the phase outputs' rising-edge spacings (and ph0's duty against ph180's),
and one duty detector reads either the sensor or the write clock. The loops set ph180's and
ph270's delay trims, the ring's own trim, ph180's duty trim and the write clock's duty trim, each
in two orders with its input exchanged, keeping the code midway so the detector's and the
sensor's offsets cancel (`doc/design.rst`, Calibration).

```
ref 250 MHz ─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─8 taps─► tap_buffer x8 (delay t, duty u) ─► ph0, ph90, ph180, ph270
                ▲            (replica_amp)  (preset, en)         band[3:0]             │              │
                │                                                qa[4:0] qb[4:0]       │              └─► quad_sensor (rising edges, swap) ─► pa, pb ─┐
                └── fb ◄── divider /10../13 (div23_tspc, div23, div23) ◄── ph0 ────────┤                                                              │
                                         ph0, ph90 (ph180, ph270 as complements) ─► doubler ─► out_buffer (duty k) ─► wck, wckb ──────────────────────┤
bias_gen ─► ibias, vmid                                                                     duty_detector ◄─ averagers, selector (wck/wckb or pa/pb), chop ┘
```

This is a pre-layout design on the kit's predictive models. Every block is a hand-written SPICE
subcircuit in `spice/`, with estimated wire and junction parasitics (`doc/parasitics.rst`), and
the benches in `benches/` are plain ngspice decks driven from Python. The logic that starts and
keeps the loop is SystemVerilog in `rtl/` (`doc/logic.rst`), with a register-level model in Python
that it must match cycle for cycle. The loop model (`sliq/model.py`) is a sampled model of the
charge-pump loop whose parameters the model bench measures on the schematic at each corner. The
register map (`doc/registers.rst`) gives every field of the APB block and the sequence software
follows, and the C bring-up driver in `driver/` runs that sequence through the integrator's bus
hooks. The unit tests build it with g++ and run it against the register-level model and its plant.
The SLIQ datasheet gives the pins, the operating conditions, every row at every corner, the
calibration before and after, power and area on one page.

## Results

Figures from the whole `.ci/run` (`make test`, so `signoff run signoff/sliq.toml`) on a clean
clone of b103940 on 2026-12-24 with the locked files beside it, on the eight cores of this machine, which ended `SIGNOFF OPEN`
with trim_saturated the one row open. The SLIQ datasheet holds the same run's figures with their
limits and margins.
Every net carries the doubled wire load that stands in for layout (0.30 fF, and two or three on
the nets that run between blocks). The rows marked model come from the loop model, with its
parameters measured by the model bench on the schematic at the corner; logic_bench and
logic_reset come from RTL simulation in Icarus; jitter is an estimate from the ring's impulse
sensitivity and device noise from `.noise`, fed through the loop model (`doc/jitter.rst`); every
other figure is from schematic simulation in ngspice with the kit's BSIM-CMG models, and none is
from an extracted layout. The lock rows come from the loop bench's settling run, whose ring and
divider are behavioural (fitted to the ring bench's deck at the corner); the other schematic
figures are from transistors alone. The pump and trim figures are the worst over 16 mismatch
seeds (threshold sigma 15 mV/sqrt(nfin), seeds 1 to 16). Every row that is not met stands in
`signoff/pending`, so the verdict is `SIGNOFF OPEN` at best.

| Row | Limit | Typical | Slow | Fast | Bench (run) |
|---|---|---|---|---|---|
| ring_low, band 15 at the window's bottom | at most 2.5 GHz | 1.37 | 0.84 | 2.27 | ring |
| ring_high, band 0 at the window's top | at least 3.25 GHz | 5.08 | 3.64 | 6.86 | ring |
| band_overlap, worst of 15 pairs | at least 15% | 51.8 | 25.2 | 70.3 | ring |
| lock_time, cold start with band search, worst channel (model) | at most 5 µs | 2.04 | 2.17 | 2.17 | model |
| bandwidth, closed loop, channel nearest a limit (model) | 4 to 16 MHz | 7.05 | 5.66 | 8.20 | model |
| phase_margin, lowest channel (model) | at least 50° | 64.6 | 64.9 | 62.2 | model |
| jitter, wck, 10 kHz to 125 MHz (estimate) | at most 5 ps | 1.17 | | | jitter |
| lock_typical and lock_corners, cycles held at the end | at least 20 | 43 | 31 | 55 | loop (settling run) |
| power of the locked core | at most 16 mW | 3.10 | (2.33) | (4.18) | loop (transistor run) |
| static_phase_error, worst over 16 seeds and 5 vctrl points | at most 40 ps | 17.5 | 25.7 | 15.9 | pump |
| duty_cycle, worst single write-clock cycle after the calibration | 48 to 52% | 49.09 | 48.42 | 48.89 | trim |
| quadrature, worst spacing after the calibration | at most 3° | 1.51 | 1.40 | 1.15 | trim |
| reference_spur (stretch) | at most -40 dBc | -73.5 | -73.6 | -65.0 | pump |
| jitter_stretch (stretch) | at most 4 ps | 1.17 | | | jitter |
| model_agreement, model against the loop runs' phase-step response | at most 20% | 4.8 | 5.6 | 3.2 | loop (model against both runs) |
| logic_bench, failed cases of 69 | 0 | 0 | | | logic (Icarus, cocotb) |
| logic_reset, output ports ever unknown | 0 | 0 | | | logic (Icarus, cocotb) |
| setup_slack, routed logic, worst of slow and fast | at least 0 ps | 482.04 | | | flow (OpenROAD) |
| hold_slack, routed logic, worst of slow and fast | at least 0 ps | 24.55 | | | flow (OpenROAD) |
| route_violations, detailed route | 0 | 0 | | | flow (OpenROAD) |
| loop_divide_count, feedback cycles not of N ring cycles | 0 | 0 | 0 | 0 | loop (transistor run) |
| loop_correction_sign, vctrl rises and the 100 ps error shrinks | 1 | 1 | 1 | 1 | loop (transistor run) |
| ring_start_mode, taps in order after a supply ramp | 1 | 1 | 1 | 1 | ring |
| trim_frequency_shift, per ring trim code | at most 0.1% | 0.008 | 0.002 | 0.014 | ring |
| tap_trim_frequency_shift, per tap trim code | at most 0.1% | 0.009 | 0.013 | 0.020 | ring |
| tap_delay_step, largest step of ph180's delay trim (monotonic at every corner) | at most 0.2 ps | 0.161 | 0.171 | 0.166 | ring |
| tap_duty_step, largest step of ph180's duty trim (monotonic at every corner) | at most 0.2% | 0.127 | 0.145 | 0.118 | ring |
| ring_tap_duty, phase outputs off 50% | at most 0.5% | 0.14 | 0.18 | 0.18 | ring |
| ring_wck_cycle_duty_low and _high, single write-clock cycles | 48 to 52% | 49.81 to 50.33 | 49.99 to 51.36 | 49.62 to 50.30 | ring |
| divider_ratio, wrong cases of 12 | 0 | 0 | 0 | 0 | divider |
| divider_start, counts after a supply ramp | 1 | 1 | 1 | 1 | divider |
| doubler_cycle_duty_low and _high, single write-clock cycles | 48 to 52% | 49.92 to 50.04 | 49.64 to 50.17 | 49.81 to 50.26 | doubler |
| doubler_skew, rise and fall skew as duty error | at most 0.8 ps | 0.10 | 0.30 | 0.32 | doubler |
| doubler_complement_skew, wck against wckb | at most 0.5 ps | 0.19 | 0.34 | 0.23 | doubler |
| wck_trim_step, largest step of the write clock's duty trim (monotonic) | at most 0.2% | 0.171 | 0.184 | 0.173 | doubler |
| wck_trim_range_low and _high | beyond -2 and +2% | -2.52, +2.37 | -2.77, +2.52 | -2.50, +2.41 | doubler |
| pump_gain_ratio, gain at 2 ps over gain at 20 ps | at least 0.8 | 1.11 | 1.15 | 1.08 | pump |
| comparator_latch_states, threshold with the latch high against low | at most 0.2 mV | 0 | 0 | 0 | trim |
| trim_saturated, seeds with a loop at an end of its range (pending) | 0 | 6 | 12 | 2 | trim |
| trim_replay, closed-run decisions unlike the replay's | 0 | 0 | | | trim (typical only) |
| parasitic_estimate, hand-written FO4 faster than the kit's | at most 25% | 5.8 | | | fo4 |

The specification sets power at typical only, so the slow and fast figures are shown in
parentheses and judged by no row. The first twenty lines hold the specification's rows, the rest
are the project's own. The logic rows are judged once, since RTL simulation has no corner; the
logic bench runs the cold starts with every corner's model parameters. quadrature and duty_cycle
are met at every corner by the calibration's five loops, replayed on each seed's transistor
figures and measured on transistors at the codes they pick (`doc/design.rst`, Calibration), and
the closed transient at typical latched both of its decisions as the replay did. trim_saturated is
missed: the quadrature sensor's own offsets after its exchange, common to both orders, take one
order of a delay loop past the end of its trim on 6 of 16 seeds at typical, 12 at slow and 2 at
fast (4, 12 and 1 in the run of c0be564, before the benches started the band banks where they
settle), and where that happens the kept midpoint misses the null while the quadrature row still
holds. On 64 seeds (`make trim-sweep`, 2026-12-23, `doc/sweeps.rst`) quadrature holds at every
corner (1.46°, 2.75° and 1.25°), but the worst single write-clock cycle at slow is 52.32%, over
duty_cycle's 52%, on a seed where the write clock's own loop saturated. Three recorded attempts at
sizing the sensor's paths after its exchange did not end the saturation
(`doc/attempts/trim_saturated_1..3.rst`). The flow rows come from the routed logic of the kit's
stock OpenROAD flow with its own extraction (SLIQ logic layout, Results). Every part of the
specification not built yet stands in `signoff/pending`.

The loop runs in the specification's two-run form at the channel that puts vctrl nearest an end
of the control window at each corner (12 at typical, 13 at slow, 10 at fast), because the whole
loop on transistors costs about an hour of CPU a corner (`make lock-full`, in `doc/design.rst`):
a 550 ns settling run with a 500 ps phase error (PFD, pump, filter and bias on transistors, ring
and divider behavioural), then ten reference cycles with every block on transistors, started in
lock with the feedback 100 ps late. In the settling run at typical the phase error came within 40
ps for good 196 ns after the step and ended 6.2 ps off, with 43 cycles held. The transient is in
`doc/plots/lock_typical.png`, the tuning curves in `doc/plots/tuning_typical.png` and the phase
noise by source in `doc/plots/phase_noise_typical.png` (from earlier runs named in
`doc/design.rst` and `doc/jitter.rst`).

The model bench measures the ring on all 16 bands and on each channel's band, the pump's currents,
the filter, the divider's delay, the PFD's overlap and the preset at the corner, and runs the
model: every channel starts cold through the register-level logic model and locks in 1.76 to 2.17
µs, most of it the logic's own counts (preset, band search and four lock windows). The loop bench
compares the model's phase-step response with its two runs (the row model_agreement, defined in
`doc/design.rst`). The model's ring and the loop bench's fit are read with the band banks started
where they settle in the core and at the core's 3 ps step. Against the one-run transistor loop of
`make lock-full` (schematic, 2026-12-23), compared once with the model bench's parameter files of
that day, the model is 1.9%, 2.5% and 4.2% off at typical, slow and fast. In the two-run form of
the run above the model follows the transistor runs to 4.8%, 5.6% and 3.2%, since the pre-run no
longer reads the disabled pump's leak as the start-up relaxation (Design failures, Loop model and
model bench), and the core's decks start the band banks at their own value for a start from
initial conditions, which brought the core ring to -10, -96 and +9 ppm of the lock point (+253 ppm
at typical before, Design failures, Loop model and model bench). The logic bench closes the SystemVerilog around the model's
plant in 69 cases and compares it with the register-level model in every cycle, the calibration's
five trim loops included (`signoff sim signoff/sliq.toml logic`, 2026-12-24, on the parameter
files of that day: no failed case, 33.2 CPU seconds).

The spec check cost 300 CPU minutes in that run (the sum of the benches' own CPU seconds, priced
bench by bench in `doc/design.rst`) and 40 minutes of wall time on eight cores, the whole
`.ci/run` 54, against the 120 CPU minutes that it may use (`ci_time` in `signoff/pending`, first
attempt in `doc/attempts/ci_time_1.rst`). The run of f4cbabe earlier the same day cost 229 for benches
that have since changed little (the doubler bench 263 CPU s at typical against 155), so a good part
of the difference is this machine's speed on the day. The trim bench runs twelve windows on the
whole chain for each of 16 seeds at every corner, and the tap buffers' trims and the quadrature
sensor add about 560 devices to every deck of the chain. On two cores, as CI may have, the check
would take about two and a half hours.

## Running it

SLIQ needs the tools of this machine image: ngspice 45, the ASAP7 kit under `$PDK_ROOT`, GNU make,
Python 3.11, and `signoff`, the project's sign-off command. `signoff run signoff/sliq.toml` runs
every bench at the typical, slow and fast corners and holds each figure to the specification's
limit. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop at typical as CI runs it (settling run, then ten cycles on transistors), its figures, and `doc/plots/lock_typical.png` |
| `make test` | everything that CI runs: the unit tests, then `signoff run signoff/sliq.toml` whole |

Both install the Python packages of `requirements.txt` first (`.ci/run` also installs make,
ngspice, Icarus Verilog and g++ where they are missing). `make lock` prints each row of the loop bench
as signoff judges it, model_agreement among them, and fails when one is missed. While designing, `make ring`,
`make divider` and `make doubler` run one bench at `CORNER=typical` (or `slow`, `fast`),
`make lock-full` runs the whole settling on transistors in one run (about two hours of CPU a
corner) and judges every row of the loop bench on it, the count and correction rows from the
run's first ten cycles after the step, `make trial` prices 50 ns of it, `make tap-sweeps` steps ph180's delay and duty trims through
every code on the ring bench at each corner (CI steps them at their bits' carries), `make scaffold` runs it with the behavioural blocks
of `benches/scaffold` in place of the transistors (`SCAFFOLD` picks which), and `make pump-sweep`
and `make trim-sweep` run the pump and trim benches on 64 mismatch seeds. `make logic` runs the
logic bench, and `make model-params` runs the model bench at the three corners and refreshes the
logic bench's parameter files in `verif/params`. `make driver` builds the bring-up driver with
g++ into `build/driver/libsliq.a`.
`make jitter` runs the jitter bench at typical and redraws `doc/plots/phase_noise_typical.png`.
`make jitter-td` runs the bench's time-domain check of the ring's white noise (about 75 CPU minutes, outside CI).
`make single-loads` runs the whole check with the specification's single wire load and `make margins`
tabulates it against a doubled-load run (`doc/margins.rst`). `make crossings` runs the short benches
at the crossings of the specification's ranges (`doc/crossings.rst`), and `make sweeps` the 64-seed
pump and trim sweeps at every corner and the loop at both end channels (`make loop-ends`), recorded
in `doc/sweeps.rst`. `make flow` runs the flow bench alone: the logic through the kit's stock OpenROAD flow on two
cores (552 CPU s on 2026-12-23), with setup and hold slack at slow and fast, route violations,
area and cells (`doc/flow.rst`). `make release` runs `signoff run signoff/sliq.toml --release`, which holds the
release bars: nothing may stand in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; leaves are signoff cells, `ring_vco`, `divider`, `duty_detector` and `sliq_core` are levels |
| `benches/` | command benches for signoff (`ring`, `divider`, `doubler`, `pump`, `trim`, `loop`, `model`, `jitter`, `logic`, `flow`), the FO4 deck, and the behavioural scaffold |
| `rtl/` | the logic in SystemVerilog, one module a file (`doc/logic.rst`) |
| `driver/` | the C bring-up driver, `sliq.h` and `sliq.c` (`doc/registers.rst`) |
| `flow/` | the script that runs the stock OpenROAD flow on the logic, with its design configuration and constraints (SLIQ logic layout) |
| `verif/` | the cocotb logic bench and its parameter files from the model bench (`verif/params`, generated by `make model-params`) |
| `sliq/` | measurements, the ngspice runner of the benches, mismatch, the jitter estimate (`jitter.py`), the margins and crossings tables (`margins.py`, `crossings.py`), the register-level model of the logic (`logic.py`), the calibration's five loops (`trim.py`) and the trim bench's model of the chain (`calibration.py`), the sampled loop model and its plant (`model.py`, `plant.py`), the continuous-time loop sizing, plots |
| `signoff/` | the configuration, the locked limits (copied unchanged) and the pending list |
| `doc/` | design notes, the register map, the jitter estimate, the margins with single and doubled wire loads, the crossings and the long sweeps, the review table, design failures and the records of attempts at a missed row (`attempts/`), the parasitic check, plots |
| `tests/` | unit tests of the measurements, the logic model, the loop model, the bring-up driver and the benches' helpers; `cases/` holds test inputs and the planted faults |
