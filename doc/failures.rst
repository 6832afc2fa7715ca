Design failures
===============

Each failure met while building SLIQ, with its cause and its fix, newest at the end of its section.
The figures here come from schematic runs made by hand while each block was designed, with the
decks kept outside the project, unless a bench of ``signoff/sliq.toml`` is named.

Loop bench
----------

**The behavioural pump divided by the supply voltage**, which is zero at the first instant of a
supply ramp, so its first step put a huge current on vctrl. The scaffold pump now scales by the
nominal 0.7 V.

**The loop started 3.5 ns off instead of 500 ps.** In the first behavioural loop the divider's
output rose once while the supply ramped, which set the PFD's DN flip-flop before any reference
edge. From then on the PFD paired every reference edge with the feedback edge before it, so the
pump saw fb leading by 3.5 ns and pulled vctrl down until a cycle slipped. The fix has two parts.
The charge pump now has an enable (``en``), held low while the ring and divider start, so nothing
the PFD holds at start-up reaches vctrl. The bench then sends one clearing reference edge just
after a feedback edge, which empties the PFD, and the next reference edge, 500 ps ahead of the next
feedback edge, starts a cleanly paired cycle with the pump already on.

**The loop settled too slowly for the 100 ppm test.** With the preset vctrl 9 mV off the lock
point the behavioural loop first swung to -200 ps and then crept back with a time constant of
about 110 ns, which is the slow closed-loop pole near the filter zero (1.03 MHz). After 600 ns the
feedback period still moved by about 110 ppm a cycle. The preset vctrl now comes from the ring
bench's tuning curve at the corner, so the loop starts close to the lock point.

**The loop deck had no operating point** once the quadrature dummies and the final PFD were in
it ("Transient op failed, timestep too small"), and at -40 °C the PFD's dynamic nodes drive the
device model to NaN even with initial conditions. The loop bench now starts from initial conditions
(uic) with the supplies on from the first instant, and waits 60 ns for the bias loop and the
replica amplifier to settle before the pump comes on.

**vctrl fell 150 mV before the pump came on.** With the supplies on at the operating point and
``en`` low there, the filter's disable pull-down held the C1 node at 0 V while the initial condition
held only vctrl, so C2 discharged into C1 through R once the run began. Both filter nodes now get
the preset as an initial condition.

**The behavioural divider failed the 100 ppm test in lock.** With the transistor ring and the
XSPICE divider of the scaffold, the loop settled to under 1 ps of phase error, but the divider's
input bridge moves each feedback edge by up to one time step (3 ps), which is 750 ppm of a
reference period. This is a limit of the scaffold only, and the swap table in the design notes
shows the figure as such.

**make lock failed although the loop locked.** ``signoff sim`` exits 1 while any row of the bench
is not measured, and model_agreement has no model yet. ``make lock`` no longer takes that status;
a run that fails leaves no ``lock.csv``, and the plot step then fails instead.

**CI failed on a pending row that passed.** Once the loop locked at slow and fast, the row
lock_corners had nothing failing under it, which signoff treats as an error. The row left
``signoff/pending``.

**CI ran past the loop bench's time-out.** The whole transistor loop costs about 25 CPU minutes
a corner and the ring bench at 1 ps steps 20 to 40, about 2.9 CPU hours for the spec check. On the
two cores that CI gives, shared by every bench, the loop bench reached its 60-minute time-out and
the check failed after 3606 s. The loop bench now runs the specification's two-run form (a
settling run with a behavioural ring and divider fitted at the corner, then ten reference cycles
on transistors started in lock), and the ring bench takes 5 ps steps, three vctrl levels and six
counted periods. The single transistor run stays as ``make lock-full``.

**The transistor run started in lock lost its bias.** It starts from the settling run's final
node voltages with uic, but the supplies were not in the initial conditions, so ngspice charged
the bias amplifier's compensation capacitor (gate to vdd) as if vdd were 0 V. When vdd appeared
the gate jumped to 1.13 V, the reference current stopped and ibias fell from 0.36 to 0.12 V in
18 ns, and the pump gave no current. vdd is now in the initial conditions of both runs.

**The first settling run stopped at fast with "timestep too small".** Its ring and divider were
XSPICE models (a controlled digital oscillator, a frequency divider and a bridge to fb), and with a
12 ps largest step the run stopped 9 ns after the pump came on. A 3 ps step, or a bridge edge of
19.37 ps in place of 20 ps, let it run to 120 ns, which suggests the event times against the
analog steps. The ring and
divider are now one phase integrator with no events, and fb is a smooth function of its phase.
With that, a 12 ps step still stopped the run at fast at 228 ns, at the reference input, so both
loop runs keep the 3 ps step of the one-run form.

Ring oscillator
---------------

**The tuning curve flattened at the top of the window.** The vctrl device could sink more current
than the pull-downs in series with it could pass, so the gain fell about three times across the
window. Larger pull-downs against a smaller vctrl device fixed it.

**The planned 2.8:1 coverage failed at the corners.** With the measured corner spread (fast runs
about 1.7 times typical at band 15, slow about 0.70 times at band 0), ring_high at slow and ring_low
at fast cannot both hold at 2.8:1. The bank was sized for 3.4:1, with bands about 25% wide, so the
worst pair still overlaps 32% at slow.

**A switched-capacitor trim did not keep the frequency constant.** The wire load on each bit's
inner net made the bits non-binary, so qa + qb = 30 did not give a constant load. The trim is now
a set of gate loads with no inner net, which are exactly binary.

**The trim was too weak at 20 nm.** It gave only 0.14° a code, because a node's load is shared
between its own edge and the stages it drives. Gates of 80 nm at 8 fins a unit give about 0.52°.

**The disabled ring leaked 110 µA through a shared header.** Current ran from the reset PMOS
through outn, the latch, the shared header node and the pull-ups into the outp reset. One header a
side removed the path.

**A run stopped with "timestep too small"** where a vctrl step time sat a hair off a time point.
All step times now sit on a 10 ps grid.

**A bench step held only 9 periods** because its length allowed half a period for where the first
edge falls. Each step now allows one full period.

Doubler and output buffer
-------------------------

**Pass gates matched on their own delay left a 2 to 3 ps period split.** Their slow edges make the
NAND they drive about 2 ps slower, so the match has to be made at the NAND outputs. A pass gate of
1n+2p fins brings the split to 0.14 to 0.77 ps.

**The split into wck and wckb sat directly on the doubler output.** The wck skew then moved from
+0.46 ps to -1.9 ps between fast and slow, because the pass gate's slow edges fed the next stage. An
input inverter now sits ahead of the split, and each path has its own P to N ratios.

**A cross-coupled pair on the split nodes fought the pass gate** and raised the skew to 3 to 7 ps.
Only the pair between the middle inverters stays.

**Single-fin steps in the small NAND devices moved the skew by 1 to 3 ps.** Fine trimming is done
on the larger buffer devices instead.

**The averaged duty picked up the alternating pulse widths** when its window held an odd number of
write-clock cycles, which shifted it by up to 0.2 ps. The duty skew is now averaged over whole ring
periods.

**A StrongARM test deck aborted** where a PWL breakpoint landed on a clock edge. The input steps
moved into the clock-low phase.

Divider
-------

**The operating point failed** because the dynamic nodes float while the clock is low. The divider
bench starts with a supply ramp and no initial condition.

**Charge sharing in the TSPC second stage** pulled the precharged node to 0.37 V with the clocked
device at the top of the stack, which slowed the output to a 29 ps rise. Moving the clocked device
to the foot gave a 20.5 ps delay and a 12 ps rise.

**A glitch in the third TSPC stage** dipped the stored node to 0.31 V of 0.665 V at slow with a
2-fin pull-down. One fin limits the dip to about 0.5 V, at a cost of 9 ps of delay at slow.

**The start-up check counted edges from during the supply ramp**, so its first period was wrong.
Edges are now counted only after the ramp.

**A transient that reaches its stop time writes its last point twice**, which the edge finder
refuses as time that does not rise. The waveform reader drops the repeated point.

**A 4 ps largest step stopped the ring bench with "timestep too small"** at the run's stop time
(band 6, typical), since 4 ps does not divide the 10 ps grid of the vctrl steps and the last step
came out at 5e-24 s. The largest step is 5 ps, which divides the grid.

Phase detector, charge pump and bias
------------------------------------

**The bias loop had positive feedback** with the amplifier's inputs on the wrong mirror sides, and
ibias sat at 0. Swapping the inputs fixed it.

**The PFD's operating point at -40 °C diverged to NaN** inside the device model, and keepers alone
did not help. Its benches start from a supply ramp with uic.

**A steering gap on the UP side put 8.8 ps of charge on vctrl.** up led upb, so both PMOS switches
were off at turn-on. A pass gate after the up driver fixed it. A first try placed the pass gate
before the driver, which loaded qbu and swung the offset to -5 ps.

**UP/DN mismatch was about 13%** from the output resistance of 20 nm devices with 0.2 V of
headroom. Stacks of five and six devices fixed it.

**The dump node followed vctrl with 18 mV of error at the slow window edges**, worth 16 to 19 ps of
charge sharing. SLVT mirror loads and 20 µA tails cut the error to 8 mV or less.

**vmid sat at 0.478 vdd** from unequal header and footer drops. A 32-fin header fixed it.

**The bias loop's phase margin fell to 58° at fast** after its input pair grew. The compensation
capacitor went to 500 fF.

**The pump enable made Icp 7% low.** The enable switch under the DN sink had no copy in the
bias_gen diode stack. An always-on foot device there restores 20 µA.

**Lowering Icp to 20 µA moved the static offset at slow to -10.9 ps and +15.4 ps** at the window
edges (it was +1.6 ps at the top with 30 µA), because the switches' turn-on thresholds and charge
sharing weigh more against a smaller current. This is still open. The row static_phase_error has no
bench yet, and smaller switches (8 fins, -13.5 / -6.8 / +7.0 ps) are one way to trade it.

**UP/DN mismatch at 3 sigma is 10 to 13.7%** across the window at typical over 16 seeds, against
the plan's 10% budget. This is still open.

**Preset settling at slow takes 307 ns** against the 0.2 µs that the cold-start budget allows for
bias and preset. A stiffer vmid costs divider current. This is still open and stands in the lock
time budget of the model.
