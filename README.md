# SLIQ

SLIQ is a quadrature clock generator for an LPDDR PHY, built on the ASAP7 FinFET kit at 0.7 V. A
charge-pump loop multiplies a 250 MHz reference by 10 to 13 onto a four-stage differential ring of
skewed P-latch cells, which runs at 2.5 to 3.25 GHz and gives eight taps 45° apart. The 0° and 90°
taps feed three NAND2 gates that form their XNOR, so the write clock for the serializers comes out
at twice the ring frequency, 5.0 to 6.5 GHz. The 0°, 90°, 180° and 270° taps go out as the
quadrature phases for strobe placement. The write clock's duty cycle and the ring's quadrature
error are the same quantity, so one duty detector and one trim loop correct both.

```
ref 250 MHz ─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─8 taps─► tap_buffer x8 ─► ph0, ph90, ph180, ph270
                ▲            (replica_amp)  (preset, en)         band[3:0]             │
                │                                                qa[4:0] qb[4:0]       ├─ ph0, ph90 ─► doubler ─► out_buffer ─► wck, wckb
                └── fb ◄── divider /10../13 (div23_tspc, div23, div23) ◄── ph0 ────────┘                               │
bias_gen ─► ibias, vmid                                         duty_detector ◄─ wck, wckb (RC average, swap, strongarm)
```

This is a pre-layout design on the kit's predictive models. Every block is a hand-written SPICE
subcircuit in `spice/`, with estimated wire and junction parasitics (`doc/parasitics.rst`), and
the benches in `benches/` are plain ngspice decks driven from Python. The logic, the loop model and
the bring-up driver come later and are listed in `signoff/pending`.

## Results

RESULTS_TABLE

Every figure above is from a schematic simulation in ngspice with the kit's BSIM-CMG models, at the
run named in its row. None is from a model or an extracted layout yet. A row marked pending stands
in `signoff/pending` with its reason.

## Running it

SLIQ needs the tools of this machine image: ngspice 45, the ASAP7 kit under `$PDK_ROOT`, GNU make,
Python 3.11, and `signoff`, the project's sign-off command. `signoff run signoff/sliq.toml` runs
every bench at the typical, slow and fast corners and holds each figure to the specification's
limit. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | the main job: the closed loop on transistors at typical, its figures, and `doc/plots/lock_typical.png` |
| `make test` | everything that CI runs: the unit tests, then `signoff run signoff/sliq.toml` whole |

Both install the Python packages of `requirements.txt` first. While designing, `make ring`,
`make divider` and `make doubler` run one bench at `CORNER=typical` (or `slow`, `fast`),
`make trial` prices 50 ns of the transistor loop, and `make scaffold` runs the loop with the
behavioural blocks of `benches/scaffold` in place of the transistors (`SCAFFOLD` picks which).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; leaves are signoff cells, `ring_vco`, `divider`, `duty_detector` and `sliq_core` are levels |
| `benches/` | command benches for signoff (`ring`, `divider`, `doubler`, `loop`), the FO4 deck, and the behavioural scaffold |
| `sliq/` | measurements, the ngspice runner of the benches, the continuous-time loop sizing, plots |
| `signoff/` | the configuration, the locked limits (copied unchanged) and the pending list |
| `doc/` | design notes, the review table, design failures, the parasitic check, plots |
| `tests/` | unit tests of the measurements |
