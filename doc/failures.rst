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

**make lock-full did not reproduce the design notes at slow.** Its preset vctrl was a typed
value, 0.2805 V, while the two-run form took its preset from its own fit, so the two forms started
from different points. 10.6 mV below the lock point the one-run loop settled 268 ns after the step
instead of 72 ns and held 37 cycles instead of 111. Both forms now preset at the vctrl where the
fit run's curve meets the channel, and the notes give only figures rerun from the bench.

**The one-run loop stopped on its time limits** on the design review's machine, which is slower
than ours. The 55-minute ngspice limit in the bench and signoff's 60-minute bench time-out stopped
both 650 ns runs there, after 71 and 65 minutes of wall time in the main runs. The runner now has
no wall-clock limit, since a run's length is its simulated time, and the loop bench's time-out is
sized for a machine three times slower than ours (see ``signoff/sliq.toml``).

**make trial could not price anything.** It ran the one-run form with a 50 ns main run, but the
phase step comes at about 64 ns, after the 60 ns that the bias loop needs, so the run ended before
the step and the lock analysis found no reference edge. The length given to the one-run form
(``SLIQ_LOOP_NS``) now counts from the step.

**The transistor run at slow corrected too little to pass.** In the CI run of 2026-12-22 the
row loop_correction_sign read 0 at slow (channel 13); the loop bench rerun at slow through
``signoff sim`` the same day (schematic) showed the error going from 100 to 105 ps over the ten
cycles while vctrl rose 6.2 mV. The ring started slow, for two reasons. Its start-up pulls
vctrl about 5 mV below the filter's integral node, which relaxes through R in about 8 ns, and the
step came 10 ns into the run. And the whole core's ring runs 0.33% slower at the settled vctrl
than the ring bench's deck, to which the settling run's behavioural ring is fitted: with the pump
off, feedback periods of 4013 ps where 4000 were expected (the transistor pre-run of a loop bench
run at slow with the step at 30 ns). In hand runs of the fit's own deck at slow, band 0, vctrl
0.283 V, a 1 pF capacitor on vctrl moved its frequency by under 0.001%, and the loop's 3 ps step
against the fit's 5 ps moves it the other way (+0.07%). The offset's cause, the fit deck's band
banks, was found later (Loop model and model bench). The pre-run's feedback period
now sets vctrl and the filter's integral node at the core ring's own lock point before the main
run: with the step at 30 ns the error at slow went from 99 to 13 ps in ten cycles (loop bench
through ``signoff sim``, 2026-12-22). Brought to 20 ns for CPU time, the same shift read the
frequency while vctrl was still relaxing, so the relaxation left after the step sped the ring up
and helped the correction (99 to 0.7 ps in the same kind of run). A 26 ns pre-run for the 20 ns
step also stopped the bench at typical, since it held only one feedback edge after 20 ns; the
pre-run now needs only the period that spans 20 ns and the first edge after it. The
shift now aims at where vctrl settles, from a geometric fit to its means over three feedback
periods, so what relaxation is left works against the correction.

**make lock-full ended with "Error 1 (ignored)"**, because in the one-run form the loop bench left
loop_divide_count and loop_correction_sign unmeasured, and the target ignored the bench's exit.
The one-run form now gives both from its own run (every feedback period of the run counted, and
the correction read over the first ten reference cycles after the step), and the target no longer
ignores a miss. A 50 ns scaffold run at typical (``SLIQ_LOOP_NS=50``, 2026-12-23) gave 13 periods
with no count error and a correction of the right sign. The same run showed that ``make scaffold``
had been stopping at the pre-run since the bench began saving the filter's integral node, which
the behavioural filter had no name for. It is now ``c1top`` there too.

**The settling run at coarser steps stopped or moved the held cycles.** To cut the bench's CPU
time the settling decks of the loop bench's runs (2026-12-24) were run by hand at larger steps.
The main run at 8 ps stopped with "timestep too small" at 67.5 ns, at the first reference edge
after the step, with the trouble at the filter's preset source (``vpreset``), and the pre-run at
50 ps stopped at 2 ns, at the first feedback edge, with the trouble at the PFD's feedback clock
node (``xpfd.clku``). The bench then took 6 ps for the main run and 20 ps for the pre-run, which
had run at typical and slow, and ran a deck that stopped again at 4 ps. At fast the pre-run at
20 ps stopped at 6 ns with the trouble at the reference input (``ref``), though that run has no
reference edge. The bench went on at 4 ps and printed all its figures, but signoff failed every
row of the bench, since the command's output held the simulator's "Timestep too small". The same
run held 62 cycles at fast where the main run at 4 ps holds 55. The bench now has no rerun. It
takes 10 ps for the pre-run, which ran at all three corners by hand, and keeps 4 ps for the main
run.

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

**The single-ended taps were not 50% duty.** On the ring bench's own deck (typical, band 4, vctrl
0.5 vdd) p0 was high for 57.2% of a period at vdd/2 and ph0 for 58.8%, so the write clock
alternated 136 and 196 ps cycles while its averaged duty read 49.5%. The skewed P-latch ring
rises through the latch and falls through the starved tail, and the inverting tap buffer passed
each tap's own duty on. ``tap_buffer`` is now a differential-to-single-ended converter that
switches where a tap and its complement cross.

**The first converter sat at 49.0 to 49.3%**, with its cross-coupled pair at half the input
inverters' strength and a 12p/12n output inverter. The output's rising edge into the phase load
was the slower one, and the weak pair let ``a`` and ``b`` follow each input's own threshold, so
the duty also moved 0.4% over the control window. A first pair as strong as the input
inverters cut that to about 0.15%, and a 21p/18n output inverter centred it (49.9 to 50.3% over
the corners, hand decks with the ring bench's deck).

**Slow band 0 fell to 3.33 GHz at the top of the window** (2.4% above ring_high) once each ring
node carried two 10+10-fin input inverters. The junctions of the band bank's off switches were a
large part of the node's load at band 0. Switches of 16 fins a unit instead of 23, with the
capacitors 4.7% larger to keep the low end, brought slow band 0 to 3.70 GHz.

**The buffers miss the mismatch limits of the quadrature budget.** A sensitivity run on every
device of the final buffer gives 0.35 to 0.38 ps of delay sigma a phase output (limit 0.18 ps) and
1.3 to 1.6% for 3 sigma of abs(D0 - D90) (limit 0.26%) over the corners. The first stage carries
nearly all of it, and sizing it to the limits would load the ring far more than the band bank can
give back. A per-phase trim of the buffers is needed and is not built yet.

**The ring bench cost 663 CPU s at slow** with the new buffers and the phase outputs and write
clock saved, over its 9-minute share of the CI time. Each vctrl level now counts four periods
instead of six, and bands that stay below 2 GHz run at a 10 ps largest step (half the CPU time of
slow band 15, frequencies within 0.12%). The last runs cost 460, 512 and 519 CPU s at typical,
slow and fast on a machine shared with other benches, which moves the figure by up to 40% from run
to run.

**Chaining the duty bands split the write clock's periods by 5 ps.** To save the start of every
run, a first version of the restructured ring bench stepped every band through chains of bands in
one transient each, the channels' bands included. The band step upsets the write clock for longer
than the 100 ps settling time, and the worst split of consecutive write-clock periods read 5.02 ps
against 0.87 ps, with the lowest single cycle at 49.23% against 49.80% (typical, ``signoff sim
signoff/sliq.toml ring --corner typical``, 2026-12-24). The bands that carry duties now run one to a
run as before, and only the bands read for frequency alone are chained.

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

**The pass-gate match held at one corner only.** Driven by the ring, the inverter complements and
their matched pass gates split the write-clock cycles by up to 0.9% nominal and 4.1% at slow under
mismatch. The complements now come from ph180 and ph270.

**The doubler bench's lock points went stale** when the tap buffers and band bank changed: the
ring ran 6.7% fast at slow. The bench now refuses a run more than 2% off the channel, and the lock
points were refitted.

**A coarser step moved the write-clock trim's steps at fast.** At 2.5 ps the doubler bench took
17% fewer Newton iterations and read every figure at typical within 0.02% and 0.025 ps of 2 ps,
but at fast the largest step of k went from 0.162 to 0.191% and the smallest from 0.137 to 0.110%,
against the row's 0.2% (``signoff sim signoff/sliq.toml doubler --corner fast``, 2026-12-24). At
3 ps channel 10's wck/wckb skew at typical moved by 0.06 ps, and a reltol of 2e-3 saved only 4%
of the iterations. The step stays at 2 ps.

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
sharing weigh more against a smaller current. The pump bench now measures the offset under mismatch: at slow the mean is -15.9 ps at 0.3 vdd
and the worst of 16 seeds -24.7 ps, inside the 40 ps of static_phase_error, so the switches stay.

**UP/DN mismatch at 3 sigma is 10 to 13.7%** across the window at typical over 16 seeds, against
the plan's 10% budget. The pump bench's DC sweep gives 10.7% at typical, 9.0% at slow and 12.1% at
fast. Times the overlap that is 4.4, 5.0 and 3.6 ps, inside the 6 ps that the budget gives the
product, so the budget line holds though the mismatch alone is over 10% at typical and fast.

**Preset settling at slow takes 307 ns** against the 0.2 µs that the cold-start budget allows for
bias and preset. A stiffer vmid costs divider current. This is still open and stands in the lock
time budget of the model.

**The PFD had no reset delay.** The reset loop's own delay gave the overlap (about 28 ps at fast,
54 ps at slow), which no design intent held. A NOR driving two inverters now sets it: 30 ps at
fast and 59 ps at slow in hand runs with nominal devices, under the 60 ps that the 10% mismatch
budget allows. Two plain inverters after the old NOR gave 37 and 73 ps, so the NOR's PMOS went
to 4 fins and the reset devices moved to the second inverter.

**The replica amplifier's bias was 7% high** (10.71 µA against 10 µA at typical, 14.20 µA
against 13.17 µA at fast), for the same reason as the pump's earlier: its mirror stack had no
copy of the bias_gen diode's always-on foot. The foot is in, and the pump bench prints the bias.

**The pump bench stopped with "timestep too small"** at 20 ps steps at the PFD's reference
input, and at 2 ps wherever a pulse source's corner met a time point. The sources are smooth
tanh functions with no breakpoints, the step is 10 ps, and a run that still stops is rerun at
5 ps (23 runs at fast).

**The divider cell lost its parity** when a run started from another run's node voltages: the
dynamic nodes do not hold through the first step, and fb came one clock period late. The PFD and
the cell now start from zero in every run, which takes the same clock edge each time.

**Walking vctrl through one transient read 10 ps of false offset at slow.** After a 70 mV step
the replica amplifier brings the 1 pF dump node back with a time constant of about 3 ns, and at
slow the second cycle after the step was 0.17 fC off. Each level is now its own short run,
started from the DC state between pulses at that level.

**The charge a few ps either side of zero was wrong at 10 ps steps** by up to 0.05 fC, which made
the gain near zero read twice its true value. The gain run takes 5 ps steps; the seed runs, which
only need the zero, stay at 10 ps, where the zero moved by under 1 ps against 3 ps at typical.

**Reading the first cycle of each seed run moved the zero-charge offsets by up to 7.8 ps** (mean
+2.1 ps over the 80 runs at typical, ``signoff sim signoff/sliq.toml pump --corner typical``,
2026-12-24). The DC state between pulses is not the state that a pulse leaves on the pump's inner
nodes, so the first pulse of a run carries about 0.1 fC less than the next. The settle cycle stays.

**Bringing the first fb edge 1 ns earlier moved the offsets too.** With the 500 MHz clock shifted
by half its period, fb came at 2.5 ns instead of 3.5 ns and each seed run was 10% shorter, but the
offsets moved by +0.21 ps on average (0.43 ps at most) and the nominal gain ratio at 0.7 vdd by
4.5% (same bench and run date). The start-up is still settling at the first pulse, so the clock
keeps its phase.

**The spur depends on where the cycle's window starts.** Moving the window from 1.5 to 3.4 ns
before the fb edge, which would have let each seed run stop 1.5 ns sooner, left the charge within
0.0006 fC but cut one seed's ripple from 15.9 to 13.1 µV (seed 1 at 0.3 vdd, typical). The holding
source's current rings from step to step at the 10 ps step, and the first harmonic picks up part
of it. The window stays at 1.5 ns.

**The fast seed runs are not repeatable to a picosecond.** The seed transients start from the DC
state written as ``.ic`` values of six digits. The same bench with seven digits moved 27 of the 80
runs at fast by up to 8.4 ps and one level's 3σ by 1.9 ps (``signoff sim signoff/sliq.toml pump
--corner fast``, 2026-12-24), because at the 10 ps step the run's time points follow small changes
of its start. At typical the same seven-digit run moved no figure by more than 1e-5 ps. The worst
offset at fast, 15.9 ps, is far inside the 40 ps row, so the step stays, and a finer step there
has not been tried.

Trim bench
----------

**The replay stepped the trim the wrong way.** The loop model first took a high decision (wck
above wckb) as a call for a higher code, following the note in ``ring_vco`` that a higher qa
widens the 0°-to-90° spacing. On the bench a higher code narrows it: in hand runs of the bench's deck (typical, seed 3,
schematic) the spacing moved from 100.9° at code -15 to 84.9° at +15, and the averaged difference
from -65 to +61 mV, so the
loop would have run to an end code. The model now steps down on a high decision, and the bench
fails a seed whose averaged difference does not rise with the code, which is the loop's own
stability condition.

**The averaged difference moved with the time step** by 1.3 mV between 1 ps and 5 ps (typical,
one seed), about a third of a code. Most of it was the measurement window, which was cut at the
nearest samples instead of at the ph0 edges. Integrating over exactly whole periods brought 3 ps
and 4 ps within 0.1 mV of the 1 ps figure. Single write-clock cycles still read 0.3% low at 5 ps,
so the bench runs at a 4 ps step.

**The write-clock duty crept by 0.6% over the first 10 ns.** The averagers started at 0 V, so
each 10 kΩ input resistor loaded wck and wckb unequally until the capacitors charged. They now
start from initial conditions at vdd/2.

**One ring period per code read the averaged difference 3.4 mV off** at code +15, because the
dummy first divider cells on ph90, ph180 and ph270 divide by two and so alternate the phase loads
from one ring period to the next. Every code is measured over two ring periods.

**The first period after a code change was not settled** (1.5 mV off in the averaged difference,
0.05° in the ring's own spacing), and neither was the period that started 0.6 ns after the supply
ramp. Measurement now starts 0.35 ns after a code change and 0.7 ns after the ramp.

**A closed transient stopped with "timestep too small"** at a comparator clock edge that ended
30 ps after a breakpoint on the 4 ps step. Every edge of the bench is now 20 ps long and every
change sits on a 20 ps grid.

**The closed transient disagreed with the replay on both decisions** (seed 12, typical, trim bench
run of 2026-12-22): the comparator in the chain needed over 20 mV where the offset deck had found
18.1 mV. The offset deck held the averagers at vdd/2, while the write clock's common mode sits at
0.357 V, and the comparator's offset moves with it. The averaged difference was also 1.7 mV off at
code +5, interpolated between codes 0 and +15, because it bends with the code. The offset is now
found at the common mode measured on the chain, and the codes are 0 and ±6. The rerun matched both
decisions.

**Quadrature after trim stayed over 3° in three attempts** (records in ``doc/attempts``:
``quadrature_1.rst``, ``quadrature_2.rst`` and ``quadrature_3.rst``). The 10-fin buffer read 3.80°
at typical, 4.85° at slow and 4.44° at fast; 24-fin input stages read 2.75° and 2.73° at typical, but the second
of them 5.04° at slow. Two terms add up. The buffers' random delay error, 0.8 to 1.1 ps a spacing
with 10 fins and about 40% less with 24, is four times what the budget allows. And the phase
outputs' mean duty enters the write clock's averaged duty through the doubler's complements from
ph180 and ph270, so the trim sets the ring off by (D90 + D270 - 1)·T/2 to null the detector: about
0.9° at slow, with the same sign on every seed, which made the trimmed quadrature worse than the
untrimmed at slow and fast. The row stays in ``signoff/pending`` with its best figures; the fix needs the
plan's per-phase trim or duty held within about 0.1% of 50% at every corner.

**The 64-seed trim sweep found two closed-run decisions unlike the replay's** (seed 22, typical,
``make trim-sweep`` of 2026-12-22). Each lay within 0.6 mV of its threshold in the replay, and the
comparator input in the closed run sat 0.8 and 1.4 mV off the averaged difference of the chain
runs. Measuring the codes beyond -6 and +6 as well (a trial of the bench at typical) did not
close the gap at the measured codes, so it comes from the closed run itself (the comparator
clocked against the averagers, and the averagers' own settling) rather than from the replay's
straight lines between codes. It stays in ``signoff/pending`` as trim_replay_sweep.

**The 64-seed trim sweep at slow stopped at seed 29** (``make trim-sweep CORNER=slow``,
2026-12-22). Bisecting for the comparator's offset, one step landed 0.1 mV from the threshold, and
250 ps after the clock the comparator was still metastable (0.54 and 0.16 V on its two sides), so
the bench failed the measurement, as it must for a decision it cannot read. The bisection could
take an unresolved step as the threshold itself, to within its resolution, or read later; it does
neither then. It now reads later (Crossings below), and the slow sweep of 2026-12-23 ran all 64
seeds.

**One trim could not null both quadrature and the write clock's duty.** The write clock's
pulses run from a rising edge of ph90 or ph270 to a falling edge of ph0 or ph180, so its
averaged duty is D0 + D180 - (s0 + s180)/T, and the single loop turned the phase outputs' duties
into spacing error. It moved 0°-to-90° and 180°-to-270° together, so it could not reach a
0°-to-180° error either. Replayed on the trim bench's per-seed figures (``.ci/run`` of
2026-12-23), a perfect rising-edge detector on the ring trim alone still left 3.27°, 3.51° and
3.10° at typical, slow and fast. The calibration now has five loops and a rising-edge sensor
(Calibration in the design notes).

**The comparator's output latch gave it 3.7 mV of hysteresis.** Its NAND set/reset latch loaded
the StrongARM's two outputs unequally by state: seed 12 at typical needed 17.74 mV with dout held
high and 21.40 mV held low, while the bisection, from a balanced latch, read 18.28 mV. The closed
run's latch powered up low, and its first decision (18.44 mV in) latched low, which was the
trim_replay miss with doubled wire loads. Equal 2+2-fin inverters now drive a NOR latch from both
outputs, and the thresholds in both states were identical in every seed and order of the
detector's hand runs (16 seeds at each corner).

**The sensor's readings were off for a period after a change of setting.** With 0.28 ns of settle
a latch could still wait for its first edge in the new setting, so the first period of a window
read up to 110 mV off (mode 3 after a swap, hand run of the trim bench's windows at typical).
Every change of the sensor's setting is now followed by 0.5 ns, a period and a half.

**The trim bench failed at slow on the sensor's start-up.** Its first window opened 0.5 ns after
the supply ramp, as every later one does after a change of setting, but at slow the sensor's first
period after the ramp still read 190 mV off at 0.7 ns (whole ``signoff run`` of 2026-12-23, stopped
part-way), so the bench's gain fit for that mode failed. The sensor's latches start from a defined
state only once the phase outputs swing in full, which takes the ring's start-up as well. The first
window now waits for the ring's start (START in the trim bench) and the setting's 0.5 ns after it.

**Two readings of one sensor setting disagreed by up to 1.7 mV.** The bench first took the sensor's
error as a constant of each setting and blamed the pa and pb drivers' sag into the averagers
while these lag a change of code; a fit of that sag did not bring the readings together, since
readings with the same lag still differed. The sensor does not read the phase outputs' vdd/2
crossings with a gain of one (0.9 to 1.2 in the spacing modes, and 0.4 to 0.5 in the duty mode,
hand runs of the trim bench at typical, seeds 1 to 4), so the bench now fits a gain and an offset
to each mode from two straight readings at codes that move it apart, and an offset to each
swapped setting.

**A window read three edges of a phase at typical.** The trim bench read each window's figures
from exactly two periods after its settle, with the period averaged over the whole window. Where
an edge fell within a fraction of a picosecond of the window's start, the averaged period put the
window's end past or short of the same edge two periods on, and the bench stopped on a seed past
the fourth at typical (``.ci/run`` of 2026-12-23 on 607e228; seeds 1 to 4 of the hand runs had
missed it). Every edge of a quadrature clock sits near a multiple of a quarter period from the
others, so the window now opens an eighth of a period before the first edge that comes at least
that late after the settle, and no boundary lies near an edge (``quadrature.window_figures``). The
windows grew from 2.02 to 2.3 periods to hold that. A unit test steps the start across a whole
period.

**The sensor's gain in its duty mode was 1.44 at slow**, outside the 0.7 to 1.3 that the bench
took as the sign of a sensor that reads the wrong edges, and the trim bench stopped there (same
run). A hand rerun of seed 1's windows at slow read the sensor's pb duty 3.44% apart between
ph180's duty codes -16 and 0 where ph180 moved 2.39% at vdd/2 (and by the same at 0.3 and 0.7 of
vdd, so the edge's shape does not change). In the duty mode each latch is set on one phase's
rising edge and reset on its falling edge, and ph0 rises as ph180 falls, so both latches' pulses
fire together and the one's path delay moves with the other's timing. The duty mode's limits are
now 0.5 to 2.0; the spacing modes keep theirs (0.94 to 1.07 in the same run). The gain enters the
replay, which the closed run at typical checks.

**On 64 seeds at slow a write-clock cycle came out at 52.32%** (seed 35, ``make trim-sweep`` of
2026-12-23), over duty_cycle's 52%. The write clock's own loop ran into the end of k there (-16,
1.56% left), as on 13 of the 64 seeds at slow. ph0's duty on that seed is 51.84%, and the duty
loop matches ph180's to ph0's (51.85% after), not to 50%, so the two add about 3.7% to the write
clock's averaged duty (D0 + D180 - (s0 + s180)/T) before the spacing terms, past k's -2.54% at
slow; ph180's delay loop had saturated on that seed too. ph0's own duty has no trim, since the
sensor compares ph0's duty with ph180's and reads no absolute duty. A wider k, or a duty
reference for ph0, would take it; neither is made, and the miss stands in ``signoff/pending``
(``duty_cycle_sweep_slow``).

**The 64-seed sweep's closed run at typical latched one decision of two the other way** (seed 50,
``make trim-sweep`` of 2026-12-23). The replay put ph180's delay loop, straight order at code -16,
0.197 mV short of the threshold that the bisection found, and the circuit latched high. The bench
skipped only decisions inside the bisection's 0.2 mV bracket, so this one counted, but the error
lay in the replay's input and not in the threshold. On that seed the threshold lies between -0.195
and 0 mV, the replay's input read -0.294 mV and the comparator's input in the closed run -0.029 mV,
so the circuit decided as its own input and the threshold say, and a finer bisection would have
changed nothing. The replay takes its input from two-period windows 0.5 ns after a change, while
the averagers still lag and the pa and pb drivers sag into them, and adds each knob's own change,
so the input is known to some tenths of a millivolt. The closed run now checks only decisions that
the replay puts at least 1 mV outside the bisection's bracket, the decision uncertainty of the
architecture's budget (SLIQ architecture, Budgets). The old closed run on seed 50 alone
(2026-12-24, the bench having changed since the sweep) took other decisions and again latched one
the other way, the write clock's, which the replay put 0.42 mV short of its threshold, where the
circuit's input lay 0.90 mV from the replay's. The reruns with the new closed run are in the next
note.

**The closed run started from a state the chip never has.** It preset the detector's averagers
at the values each pair would be read at, held the codes of the two decisions it checked, and
clocked the comparator 40 ns and 36 ns after them, so it showed how the comparator decides on the
replay's own input but not how the input settles after a step of the logic. Each checked decision
now has a transient of its own. The ring starts at the codes and selector of the decision before,
with the averagers at that step's figures in the replay and the output latch at its decision, and
1 ns later the codes, selector and chop change to the decision's, with the strobe 52 ns after the
change. The schedule comes from the logic's register-level model (``logic.TrimLoop``) fed with the
replay's decisions, which the bench checks against the replay at every strobe. The RTL itself
does not run in the transient. The first run of seed 50 at typical (``SLIQ_TRIM_SEEDS=50 signoff
sim signoff/sliq.toml trim --corner typical``, 2026-12-24, with the guard then at 0.5 mV) agreed
on its sensor decision (duty mode, swapped, u180 at -8, input -0.922 mV against the replay's
-0.856 mV) and latched its write-clock decision (k at -2, straight) low where the replay put it
0.61 mV past its threshold. The circuit's input read -0.296 mV against the replay's +0.515 mV,
with all five words set. That is why the guard is 1 mV. With it, seed 50 alone and the 16 seeds of CI
each gave 0 of 2 at typical (Trim bench in the design notes).

**The comparator's threshold is bisected at the write clock's common mode, and two sensor modes
sit far from it.** pa and pb average 0.33 V in modes 00 and 10, 0.41 to 0.43 V in the duty mode
and 0.156 V in mode 01 (seed 50, typical, the trim bench's windows), against 0.346 V on the write
clock. Runs of the bench's offset deck by hand (2026-12-24, typical, latch low) moved seed 1's
threshold by 0.2 mV at 0.43 V. At 0.175 V seed 50's comparator resolved none of its bisection
steps within 1 ns and every one within 3.5 ns, and at 0.156 V seed 1's left the 0 mV step, 2 mV
from its threshold at 0.346 V, unresolved 3.9 ns after the clock, while the logic samples dout
4 ns after the strobe. The ring loop's decisions near its null can therefore reach the logic
unresolved. The closed run checks modes 00 and 10 and the write clock only. The ring loop's common
mode at the comparator is not mended yet (``trim_replay_sweep`` in ``signoff/pending``).

**The trim bench could not be cut to its CPU share** of 700 s a corner (1885 CPU s at typical before
the cut, ``signoff sim`` of 2026-12-24). Two thirds to three quarters of it is the windows deck, and
the replay's codes follow that deck's samples closely: on seed 1 errors of 0.03 mV rms in the
windows' readings changed the codes in 13 of 100 draws, a 0.4 ns settle changed them on 14 of the 16
seeds at typical, a 7 ps step moved the readings by up to 7 mV and a 10 ps step took more iterations
than 5 ps. Only the picked codes' run was shortened, which leaves every code as it was. The rest
needs fewer windows or devices in the chain (the trim bench's cost, in the design notes' CPU
section).

**k ran into its end on seed 35 at slow because the duty loop doubles ph0's duty error.** Rerun
on its own on the circuits of 28408dd (``SLIQ_TRIM_SEEDS=35 signoff sim signoff/sliq.toml trim
--corner slow``, 2026-12-24, schematic), seed 35 gave a worst cycle of 51.69%, so the sweep's
52.32% belongs to the circuits of 1888212, but k still stopped at -16 with 1.08% left. Once the
duty loop has matched ph180's duty to ph0's, the write clock's averaged duty ahead of k carries
about twice ph0's own duty error (Calibration in the design notes), and at slow that spreads with
a σ of 1.46% over CI's seeds against a k of -2.58 to +2.35%. On CI's seeds seed 7 runs into k's
other end, with ph0's duty at 48.49%. k's trim loads went from 56 to 60 nm, which widens k by
about 7% and keeps its largest step under 0.2% at every corner (doubler bench in the design
notes). Trim bench at slow, schematic, 2026-12-24, the command above and the same with
``SLIQ_TRIM_SEEDS`` unset for CI's 16 seeds:

==========================================  ============  ============  ============  ============
Figure                                      Seed 35,      Seed 35,      CI's 16,      CI's 16,
                                            56 nm         60 nm         56 nm         60 nm
==========================================  ============  ============  ============  ============
worst single write-clock cycle (%)          51.69         51.51         48.24 (7)     48.42 (7)
k on the worst seed, and what is left       -16, +1.08%   -16, +0.92%   +15, -1.02%   +15, -0.85%
3σ estimate of a cycle's error (%)                                      1.83          1.77
seeds with a loop at an end of its range    1             1             12            12
CPU (s)                                     97            123           1515          1660
==========================================  ============  ============  ============  ============

The CI figures of the other loops did not move. Seed 29, at 51.92% the sweep's second worst, gives
51.70% at 60 nm with k at -16 and 1.18% left (``SLIQ_TRIM_SEEDS=29``, 122 CPU s), and was not run
at 56 nm. k still ends on all three seeds, since five bits with no step over 0.2% hold ±3.1% at
best against about ±5.8% that the range rule of SLIQ architecture (Budgets) asks for here, so the
item stays in ``signoff/pending`` (``duty_cycle_sweep_slow``). The runs shared their core with
other runs to different degrees, so their CPU figures compare only roughly.

Loop model and model bench
--------------------------

**A ring too slow for any band locked above the supply in the model.** With the pump currents
held at their end values beyond the measured points (0.1 and 0.9 vdd), a cold start with the
ring's frequency halved pumped vctrl up to 0.735 V and reported lock (a model run by hand on the
hand-made example parameters of ``tests/cases``). UP now falls
linearly to zero at vdd and DN to zero at 0 V beyond the measured points, as a current source does
when it runs out of headroom, and the same start ends in a retry and band fail.

**The model bench cost 215 CPU seconds at typical.** It counted four periods a step, as the ring
bench then did, on 16 bands at vmid and on four five-point curves, and the ring deck costs about 2.5
CPU seconds a simulated nanosecond here. It now counts two periods at vmid and three on the curves
(148 s at typical, ``make model-params``, 2026-12-22), and every band kept the same channel band.
The whole spec check then cost 120.4 CPU minutes in a ``.ci/run`` on eight cores, and the ring
bench went from four counted periods a level to three, with every frequency within 0.01%.

**A stepped ring run read the trim spacing 1.5° off** in the first window after a change of trim
code, because the spacing follows the trim load more slowly than the frequency settles. Each trim
code now opens its own run on channel 13's band.

**The model does not follow the one-run transistor loop at slow** (20.6% against the 20% of
model_agreement, ``make lock-full`` of 2026-12-22 compared once by hand). The whole core's ring
runs 0.32% slower at the preset vctrl than the ring bench's deck that the model is fitted to, so
the transistor loop corrects a frequency step as well as the phase step and settles without the
model's overshoot. With the model's curve moved by that offset the difference is 1.9%. CI's
model_agreement runs on the two-run form, whose transistor run starts at the core ring's own lock
point. The offset's cause is in the next note.

**The fit deck read the ring 0.15 to 0.45% faster than the whole core runs it.** The band bank's
capacitors hang on floating nodes behind their off switches. The ring bench's deck started those
nodes at 0 V from its supply ramp, while the core runs start them at -0.12 V, near where they
settle. From 0 V they take 20 ns or more to come down, and a fit run ends after about 10 ns, so
the fit read the ring before the banks had settled. Hand runs at slow on band 0 with vctrl held
at 0.283 V for 24 ns showed it, with the bank start and the step changed one at a time in the ring
bench's deck and the whole core held the same way beside it:

==========================================================  ===========  ===========
Deck (slow, band 0, vctrl held)                             2 to 4 ns    20 to 22 ns
                                                            (GHz)        (GHz)
==========================================================  ===========  ===========
ring bench's deck, banks from 0 V, 5 ps                     3.21057      3.19615
ring bench's deck, banks from -0.12 V, 5 ps                 3.19621      3.19598
ring bench's deck, banks from -0.12 V, 3 ps                 3.19848      3.19825 (1)
whole core, pump off, vctrl held, banks from 0 V, 3 ps      3.20792      3.19833
whole core, pump off, vctrl held, banks from -0.12 V, 3 ps  3.19390 (2)  3.19815
==========================================================  ===========  ===========

(1) At 12 to 14 ns, the end of that run. (2) vctrl still settling from its start through the
1 kΩ that holds it in the core deck. It sat 50 to 60 µV low from 6 ns on, worth 0.006%.

The core deck is ``sliq_core`` with its outside loads as the loop bench runs it, with the pump off
and vctrl held from a source through 1 kΩ as in the ring bench's deck. With the banks started alike
and at the same step the two decks agree within 0.01%, so the other differences between them (the
PFD against an inverter on fb, the duty detector on wck, N = 13 against 12, the pump and filter on
vctrl, split supplies) add less than that between them. At typical on band 4, vctrl 0.328 V, the
core read 2.9724 GHz (vctrl 40 µV low) and the ring bench's deck, banks started and at 3 ps, 2.9718
to 2.9721 GHz between 6 and 14 ns (0.02%). The offset grew from fast to slow because band 15 (fast)
has every switch on and no floating node, band 4 (typical) has three of its four capacitors
floating and band 0 (slow) all four, at the most leakage. The rest was the step: the fit ran at
5 ps and the core at 3 ps, which reads the ring 0.07% faster.

What is left shows at fast. The loop bench's pre-runs of 2026-12-23 read the core's ring +31 ppm
from the fit at typical, -195 ppm at slow and -912 ppm at fast. At fast on band 15, vctrl held at
0.323 V (the preset), the core read 2.4975 to 2.4978 GHz and the ring bench's deck 2.49775 GHz, so
the decks agree there too, and both are 0.09% below the 2.5 GHz that the fit's straight lines
between its points, 0.1 vdd apart, give at that vctrl. The curve bends between its points, and
the fit's lock point, the settling run's ring and the model's ring all take the straight line
(``core_ring_offset`` in ``signoff/pending``). The fit now reads the ring once more at the preset
and takes the preset again from the curve with that point, which brought the pre-run to +13 ppm
at fast and -42 ppm at slow, but +349 ppm at typical (loop bench, 2026-12-23).

The loop bench's fit and the model bench's ring runs now start the banks at -0.12 V
(``ring.BANK_START_V``), and the fit and the model bench's channel curves run at 3 ps. The step is
what costs: at typical the fit takes 97 to 106 CPU seconds against 68 at 5 ps (76 to 88 at slow
and 109 to 121 at fast), and the model bench's curves 234 against 165 (hand runs of the benches'
own functions, one ngspice process at a time). The ring bench's own band runs, the trim bench's
lock point, the doubler bench and the jitter bench's decks still started the banks from 0 V.
With the fit and the model bench changed, ``make lock-full`` against the model read 1.9%, 2.5% and
4.2% at typical, slow and fast (2026-12-23, ``doc/design.rst``, Model against the transistor runs).

**The core's ring ran 0.025% fast at typical against the fit's deck.** The loop bench's quick
pre-run read the core ring +253 ppm from the lock point at typical (``.ci/run`` of dbcb921), with
the banks started at the same -0.10 V in the fit and in the core. The core's decks start from
initial conditions (uic) and the fit's from an operating point, and that alone moved the floating
bank nodes: with vctrl held at the preset by a source, the fit's deck ran at 2.99940 GHz from its
operating point and 3.00026 GHz with uic, and the whole core at 3.00030 GHz, with the bank nodes
about 12 mV higher in the uic runs (hand runs of the loop bench's decks at typical, schematic, 8 to 30 ns,
2026-12-24). A 0 ohm source on vctrl in place of the fit's 1 kohm moved the fit's deck by 13 ppm.
The core's decks now start the banks lower, by the amount that gives a uic start of the fit's deck
the frequency of its operating-point start over 8 ns: -0.114, -0.130 and -0.100 V at typical, slow
and fast, and -0.087 and -0.135 V at slow_cold and fast_hot_low (``ring.BANK_SETTLE_UIC_V``; at
fast the loop's band 15 has no floating node, so that value was read on band 4). The pre-run then
read -10, -96 and +9 ppm at typical, slow and fast (loop bench, 2026-12-24).

**The quick pre-run read a pump leak as the start-up relaxation at slow.** The loop bench's
two-run form missed model_agreement at slow with 20.5%, and a rerun gave 20.47% (``signoff sim
signoff/sliq.toml loop --corner slow``, 2026-12-23, schematic, 952 CPU s). The pre-run has no
reference edge, so the PFD sets DN at the first feedback edge and holds it there for the rest of
the run. With the pump disabled, this connects vctrl to the sink stack, and the stack's enable
switch (20 fins, off) leaks about 95 nA at slow (125 °C). The main run clears the PFD 300 ps after
that edge and has no such leak. The fit over the pre-run's last 4 ns therefore read the leak as a
relaxation of 27 ns with a C2 share of 0.15, settling at d = c1top - vctrl = -1.24 mV, where R,
C1 and C2 give 8.6 ns and 0.047. The main run started with c1top 1.19 mV low, and before the step
vctrl relaxed towards a point about 1.2 mV below the lock point, 0.11% of the ring.

We reran the run's pre-run deck by hand with the PFD's outputs, the pump's source and sink nodes
and band 0's bank nodes saved. A second deck took the clearing edge where the main run has it. In
that deck d fell by 11% a nanosecond (8.6 ns) until the next feedback edge left DN high, and from
there the same 95 nA drew it down. Over whole feedback periods the bank nodes moved by 5 mV across
the 12 ns, and the lock windows' line takes what that does to the ring. With the fix below the row
reads 4.75%, so the banks are not the main cause. c1top itself moved by only 0.14 mV in the
pre-run's first 5 ns. The 1.2 mV that the earlier note took for its motion there was the main
run's shift of c1top.

Both quick runs now take their clearing edge at 1 ns, before the step's first feedback edge, so
the PFD goes through the same states in both until the step. The pre-run reads d over the N/2 ring
periods just before the step's second feedback edge. tau and the C2 share come from the R, C1 and
C2 that the bench measures for the model, now measured before the transistor run, so no CPU is
added. The lock point is still read from the last 2N periods, because it compares the ring with
vctrl and the leak does not move it. With that the pre-run reads a kick of 2.6 mV and shifts c1top
by +0.11 mV where it had -1.19. The transistor run corrects from 100.5 to 25.5 ps in ten cycles
and model_agreement reads 4.75% at slow (same command, 2026-12-23, schematic, 1130 CPU s on a
machine shared with other runs, where the unchanged settling run took 297 s against 256).
At typical the same command then read 7.2%, against 4.5% before, and the transistor run ends at
9.9 ps where it ended at 12.8 ps. Why typical moved is not known yet. Fast was not rerun.

**The band banks' settled start moves with the corner.** -0.12 V proved right at slow only. A floating node settles where the current through its off
switch nets to zero over a ring period, and that point moves with the corner's leakage. Hand runs of the ring bench's deck
(``ring.deck``, one band, vctrl held at 0.5 vdd, 5 ps) bracket the settled start at each corner
(schematic, doubled wire loads, 2026-12-23, read over 2 ns windows):

=======  ====  =========  ============  ============
Corner   Band  Start (V)  1 to 3 ns     27 to 29 ns
                          (GHz)         (GHz)
=======  ====  =========  ============  ============
typical  0     0          4.61554       4.60757
typical  0     -0.12      4.58675       4.59067
typical  0     -0.10      4.59088       4.59154
typical  0     -0.09      4.59315       4.59224
typical  4     -0.12      3.03855       3.03969
slow     0     -0.12      3.34148       3.34148
slow     4     -0.12      1.99901       1.99902
fast     0     0          6.17059       6.16954
fast     0     -0.12      6.13612       6.13976
fast     0     -0.08      6.14742       6.14780
fast     0     -0.06      6.15346       6.15289
fast     4     -0.12      4.53995       4.54130
fast     4     -0.08      4.54460       4.54456
=======  ====  =========  ============  ============

At slow -0.12 V holds band 0 to 0.001% over 40 ns. At typical it starts band 0 about 0.1% slow,
and the ring was still speeding up at 40 ns (4.59119 GHz), while from -0.10 and -0.09 V it drifts
by about 0.02% in 30 ns, each toward the other. At fast, where leakage at -40 °C is least, -0.12 V
reads band 0 0.2% slow and -0.08 V holds it and band 4 within 0.01%. From 0 V band 0 reads 0.5%
fast at typical and 0.4% at fast. The benches now start the banks by corner, -0.10 V at typical,
-0.12 V at slow and -0.08 V at fast (``ring.BANK_SETTLE_V``). ``ring.BANK_START_V`` takes the
value of the run's corner, so the loop bench and the model bench follow it too. A crossing of the
ranges takes its corner's value, although the settled point moves with temperature.

These decks now start the banks where they settle: the ring bench's
band, trim, sweep and lock-search runs, the doubler bench, the trim bench's lock fit, and the
jitter bench's fit, kicked and kick-free runs and frozen netlist. The ring bench's start-mode row
asks for a start from the supply ramp with no initial condition, so it is read on the bench's two
probes alone, which keep that start. probe15 now raises its enable after the supply, the start
that the trim runs gave the row before. The trim bench's chain transients and the noisy runs of
``make jitter-td`` still start the banks from 0 V.

The benches were rerun one at a time on 6642ab7 with ``signoff sim signoff/sliq.toml BENCH --corner
CORNER --out /tmp/bank_runs/BENCH_CORNER`` (2026-12-23, schematic, doubled wire loads, nominal
devices, on a machine shared with other runs). Against the whole ``.ci/run`` of 2026-12-23 on a
clean clone of c0be564, whose machine was shared too:

==============================================  ==============  ==============  ==============  ==============  ==============  ==============
Row                                             Typical before  Typical after   Slow before     Slow after      Fast before     Fast after
==============================================  ==============  ==============  ==============  ==============  ==============  ==============
ring_low (GHz, at most 2.5)                     1.371           1.372           0.837           0.837           2.274           2.274
ring_high (GHz, at least 3.25)                  5.110           5.084           3.657           3.644           6.883           6.859
band_overlap (%, at least 15)                   51.43           51.89           23.69           25.17           70.11           70.32
ring_start_mode                                 1               1               1               1               1               1
trim_frequency_shift (%, at most 0.1)           0.0085          0.0085          0.0056          0.0024          0.0139          0.0139
ring_tap_duty (%, at most 0.5)                  0.128           0.140           0.185           0.183           0.181           0.184
ring_wck_cycle_duty_low and _high (%)           49.80, 50.41    49.80, 50.30    49.97, 51.63    49.97, 51.37    49.56, 50.33    49.61, 50.31
tap_delay_step (ps, at most 0.2)                0.148           0.160           0.176           0.171           0.153           0.167
tap_duty_step (%, at most 0.2)                  0.130           0.127           0.141           0.145           0.135           0.118
tap_trim_frequency_shift (%, at most 0.1)       0.0117          0.0093          0.0660          0.0126          0.0164          0.0197
ring bench CPU (s)                              992             1029            926             731             928             719
doubler_cycle_duty_low and _high (%)            49.92, 50.03    49.92, 50.03
doubler_skew (ps, at most 0.8)                  0.128           0.122
doubler_complement_skew (ps, at most 0.5)       0.193           0.193
wck_trim_step (%, at most 0.2)                  0.180           **0.210**
wck_trim_range_low and _high (%)                -2.31, +2.20    -2.31, +2.24
doubler bench CPU (s)                           220             182
jitter (ps, at most 5)                          1.168           1.175
jitter bench CPU (s)                            527             585
==============================================  ==============  ==============  ==============  ==============  ==============  ==============

The monotonic rows stayed met. ring_high fell because band 0 has all four capacitors floating,
and band_overlap rose with it. The tap trims' ring period shift at slow fell because the sweeps
run on band 0 there, whose banks leaked down through the sweep from 0 V. The jitter rerun also
carries the bench's move from 20 to 30 kicks (Jitter, Rerun with 30 kicks and the band banks
started). Both runs shared their machine, so their CPU figures compare only roughly.

wck_trim_step was met and is now missed at typical. Three hand runs of the doubler bench's
channel 13 run and k sweep (``doubler.simulate`` and the steps of ``trim_figures``, typical,
2026-12-23) give the cause:

=================================  ==========  =================  ============================
Banks, vctrl                       Ring (GHz)  Steps of k (%)     Largest
=================================  ==========  =================  ============================
from 0 V, 0.442 vdd (the table)    3.2071      0.090 to 0.180     codes -15 to -14
-0.10 V, 0.442 vdd (the table)     3.1970      0.092 to 0.210     codes -15 to -14
-0.10 V, 0.458 vdd (ring bench)    3.2355      0.110 to 0.173     codes -10 to -9
=================================  ==========  =================  ============================

The first reproduces the ``.ci/run``. The bench's lock points (``doubler.LOCK``) date from
2026-12-22 and already ran the ring 1.3% slow at channel 13. With the banks started it runs 1.6%
slow, inside the bench's 2% tolerance. Each code is held 240 ps, about one and a half write-clock
cycles, and read on the first edges inside its windows, so the reading moves between the two
write-clock cycles of a ring period from code to code, and a step then carries their difference.
Near code -15 the steps alternate (0.115, 0.210, 0.092, 0.187%), so two steps sum to about
0.3%, twice the trim's own step. At the ring bench's new lock point for channel 13 (0.458 vdd)
the alternation is gone and the largest step is 0.173%. The trim loop nulls wck's duty averaged
over both cycles, so the sweep now holds each code 460 ps and reads it on both write-clock cycles
of a ring period, the first two rising and the first two falling edges after the switch, and
takes their mean. At 400 ps the second falling edge left out_buffer after the next code was
applied, which the bench now refuses. The doubler bench at the three corners side by side
(2026-12-24, schematic, doubled wire loads, 460 ps) then read steps of at most 0.158, 0.171 and
0.162% at typical, slow and fast (0.180, 0.192 and 0.192% in the ``.ci/run`` of c0be564), ranges
of -2.35 to +2.20%, -2.58 to +2.35% and -2.32 to +2.24%, and every other row as before, for 208,
172 and 210 CPU seconds.

The trim bench was not run whole (about 40 CPU minutes a corner). Its lock fit (``trim.fit_vctrl``,
hand runs, 2026-12-23) moved from 0.32434 to 0.32745 V at typical (band 3), from 0.29712 to
0.30287 V at slow (band 0) and from 0.37183 to 0.37256 V at fast (band 10), about 25 CPU seconds a
run. Not rerun: the whole trim bench and the loop bench, which at typical and fast now starts the
banks at -0.10 and -0.08 V where its quoted runs had -0.12 V; the model bench was rerun at the
three corners for ``make model-params`` (2026-12-24), and CI runs the loop bench. At fast the loop runs band 15, whose switches are all on, so
only the model bench's bands with off switches move there.

**A reading of the change found more bench faults.** The band banks' start was keyed on the
corner's name alone, so a crossing at another temperature took a value read at the corner's own
(slow's -0.12 V, read at 125 °C, for slow at -40 °C). It is now keyed on corner and temperature,
and any other pair stops the bench (since measured at slow_cold and fast_hot_low and keyed on the
supply too, Crossings). The jitter
bench times its kicks from the channel's period, and with the ring 0.1% off it the 30 kicks'
phases bunched in fours, leaving gaps of 0.067 of a period (twice the schedule's 1/30) in the
``.ci/run`` of f4cbabe, 2026-12-24. The ISF's printed rms and mean were plain means over those bunched phases
(0.275 ps/fC rms against 0.270 interpolated over the period, as the estimate itself does). They
now come from the same interpolation, and the bench stops on a gap over a quarter period, a missing
repeated kick, or a repeated kick more than 10% off twice the single one. The kicks are still
timed from the channel's period. The loop bench's count row took any number of feedback cycles, so a
divider that stopped after two would have passed it; both forms now need ten. And the quick
pre-run's relaxation window would hold the pump's leak if a feedback edge fell between the
clearing edge and the step (none did at the three corners of that run, whose first edges after
1 ns came at 2.47, 2.36 and 2.87 ns); the bench now stops if one does. The doubler's trim sweep
now also stops if an edge it reads leaves out_buffer after the next code is applied.

**The jitter bench stopped with "a kick comes before the window of the previous one has closed"**
once the kicks came 1 + 13/30 periods apart (typical, 2026-12-24). Kick times are rounded to 1 fs,
and the guard allows only 1e-6 of the spacing, 0.44 fs. The window after a kick now closes at
the nearest next kick as scheduled, which is at most 1 fs sooner than the nominal spacing.

**The model bench reads a curve point in the settling of a trim code change.** Each curve run
begins with channel 13's band at one trim code and then steps to code 0 for the curves. The
frequency follows a change of code more slowly than a step of band or vctrl, and the first curve
window after it read band 3 at 0.3 vdd 0.15% below the ring bench's figure and band 5 at 0.3 vdd
0.18% above, where the curves' 3 ps step alone reads about 0.07% above the ring bench's 5 ps
(typical, ``signoff sim signoff/sliq.toml model --corner typical`` and ``ring --corner typical``,
2026-12-24). A version with the trim codes in short runs of their own, and the curves read over
one period after a skipped one, put those points within 0.03% of the ring bench's and took 11 to
14% fewer time steps, but it moved the model's figures (next entry), so it was not kept.

**The model's band search sits on ties at typical and slow.** With the curves read as above and
the vmid runs as before, the cold start of channel 10 at typical kept band 7 instead of 6 (band 6 at
2.60 GHz and band 7 at 2.42 GHz weigh nearly alike against 2.5 GHz), which moved the row's
bandwidth from 8.16 MHz at channel 12 to 7.03 MHz at channel 10 and the lowest phase margin from
64.9° to 64.6°. At slow channel 12 needed one more search trial, and the worst lock time went from
2.04 to 2.17 µs with the calibration times 0.128 µs longer (``signoff sim signoff/sliq.toml model
--corner slow``, 2026-12-24). Every curve point of those runs moved by less than 0.06% apart from
the ones above, so these figures turn on changes of that size in the ring's curves, and a bench
reading that is only as close as the one before cannot hold them. Reading the
vmid runs over one period after a skipped one put every band within 0.055% of the ring bench's
figure at the same step, against 0.14% with two counted periods, and flips the same tie.

The first curve point of each run is now read twice and the second reading kept, and the rest of
the curve runs stay as they were. With it the model bench (``signoff sim signoff/sliq.toml model``
at the three corners, 2026-12-24, schematic, whose parameter files are now ``verif/params``) printed lock times of 2.04, 2.168 and 2.168 us, bandwidth
7.05, 5.66 and 8.20 MHz and phase margin 64.6, 64.9 and 62.2 degrees at typical, slow and fast.
Channel 10 at typical now takes band 7, as the runs above found, and the driver test that
changes from channel 13 to 10 locks on band 6, so its check against the cold start's band is a
listed miss (``driver_channel_tie`` in ``signoff/pending``).

Logic
-----

**The override band gave a first lock window from the wrong band.** With BAND_OVR the override
band was loaded only when PRESET ended, so the first lock window counted edges from the old band
and lock came one window late. It is now loaded in every PRESET cycle.

**The Gray counter stayed unknown in a first Icarus testbench.** The flops on ``fb`` take their
reset only on an edge of ``rst_n`` or ``fb``, and a testbench that declared ``rst_n`` low from time
zero gave no edge. The logic bench first drove ``rst_n`` low at time zero from its unknown start,
which Icarus takes as a falling edge, and so never met the case. The counter and its samples are
now reset from an ``always_comb`` copy of ``rst_n``, which Icarus evaluates once at time zero
after the flops' processes have started, and the bench's ``reset_at_time_zero`` writes ``rst_n``
low before any process runs and checks the counter before any edge. With the old counter that case
fails and band reads X100 in the next start (logic bench on a patched copy, 2026-12-23).

**A ring scaled by 2 still locked.** The logic bench's first calibration case doubled the ring's
frequency to make every band miss channel 12, but the bands cover about 3:1 and band 15 still
locked at 0.31 V. The bench now takes each scale from the corner's own range, at least a factor of
2 and enough that the ring misses the target by 10% at both ends of the window.

**The band search kept a band 5% fast over one 3% slow.** Its final trial always counted band c+1.
When c ends in binary 00, c had only a 32-cycle count and c+1 already had a 64-cycle one, so the
trial counted band 5 a second time and compared it with band 4's doubled 32-cycle count, 66 against
62, a tie that kept band 4. The final trial now counts whichever band of the pair has no 64-cycle
count yet, and is left out when the bit 1 and bit 0 trials counted both.

**A slipping loop read as locked.** A drift of two cycles let a 3% pin of 40 cycles relock one
cycle ahead with LOCKED never dropping, and a band just short at the rail requalified after every
loss, since losses were never counted. The detector now drops lock on a drift of one cycle, and the
sequencer counts losses from the last fresh start. The second retries the alternate band and the
third sets BAND_FAIL.
**A restarted trim decided on stale averages.** The single trim loop of the first design set its
code to 0 and raised ``dclk`` on the same edge, so after a channel write or a relock the first
decision read the averagers still settled on the old code, and with them the comparator's offset
alone. The five-loop trim now starts in frame cycle 3, as if a decision had just been made, so
``dclk`` stays low for 13 cycles (52 ns) after every start, and the plant's averagers have a lag
(two sections of 2 ns) that makes a strobe on the edge of a change read the old code. A hand run
of the logic bench (2026-12-23) on a copy of the RTL and the model patched to strobe on the
start's own edge failed both restart cases: t180 settled at 7 against a null of 12.3, and the
bench's check that every strobe comes 32 ns or more after a change failed at each start.

**dout entered the logic unsynchronised.** The comparator's latch changes a fraction of a
nanosecond after ``dclk`` rises, asynchronous to ``clk``, and the first trim took it straight into
its code logic. It now passes two flops, and the decision is acted on three cycles after the
strobe in the RTL, the model and ``calibrate()`` alike.

Doubled wire loads
------------------

**The preset run stopped at fast under the loop_filter_c1 fault.** With every wire load doubled
and the filter's C1 a decade low, the model bench's preset transient stopped at 27 ns on a
too-small time step at the pump's bias gate (``pgate``), so the fault's phase_margin had no figure
at fast and the fault was not caught (``signoff run`` of 2026-12-23). Single loads ran through. The
preset run now takes a 0.2 ns step in place of 0.5 ns, which runs through and fits the same vmid
and time constant (0.3682 V and 22.7 ns at fast, both steps, nominal filter).

**The pump's gain ratio at fast fell from 1.38 to 0.84 with doubled loads**, 0.04 from its limit.
The run's numerics moved it, not the loads. At 5 ps and reltol 3e-3 the charge two picoseconds
either side of zero is off by about a tenth of what is measured there, and a hand rerun of the
same deck at 1 ps and reltol 1e-4 read 1.10 and 1.08 at the two ends of the window. The gain run
now takes 2 ps and reltol 1e-3, within 0.05 of that at fast and 0.001 at slow, for about half a
CPU minute more a corner.

**A closed-run trim decision differed from the replay's with doubled loads** (row trim_replay 1,
seed 12 at typical, ``signoff run`` of 2026-12-23). The replay put the comparator input 0.77 mV
past its threshold at code +1 in the straight order and took a high decision, and the circuit
latched low. Two things add up there. The first decision came at 20 ns, before the averagers had
recovered from the ring's start-up: the comparator input read 19.39 mV there and 18.46 mV at 60 ns
in a hand rerun with every edge 40 ns later. The replay's averaged difference at code +1, read
off the chain between codes 0 and +6, was also 0.57 mV above the settled input. That leaves the
circuit 0.2 mV past its threshold, inside what the replay can resolve (about 1.5 mV, Trim bench
above), and the circuit still latched low there. A hand rerun with a third averager section,
which leaves no ripple at the comparator (18.50 mV), latched low too, so the 0.28 mV of ripple is
not the cause. The threshold that the bisection finds with the averagers held and the one the
circuit shows in the closed run differ by more than 0.2 mV, and why is not found yet. The bench
now takes its first closed decision at 40 ns; the row stays open in ``signoff/pending`` with its
figure, after the three attempts in ``doc/attempts`` (trim_replay_1 to 3).

**The doubler_complement_nand fault gave no figure once the write-clock duty trim was swept.**
With the complement NAND's pull-down at 2 fins the doubled clock's pulses merge, so a window of
the trim sweep held no rising edge, and the bench stopped before printing the cycle duties: the
fault's row had no value and the fault was not caught (``.ci/run`` of 2026-12-23). The doubler
bench now reads the trim rows on their own; with the fault the cycles read 41.12 to 62.65% at
typical, and the trim rows have no value and fail (``signoff sim`` on a patched copy).

Crossings
---------

**Three benches could not run at the crossings of the ranges.** The doubler, trim and loop benches
took the ring's lock band (and the doubler its vctrl) from a table of the named corners, and a
crossing keeps its corner's name while the ring runs 10 to 26% away from it. The doubler refused
every crossing, and the trim and loop benches would have run a band that cannot reach the channel
inside the control window. They now check the table against a first measurement and, where it
misses, search for the lock band (``ring.lock_search``), which found the ring bench's own lock
bands at every crossing. At the named corners nothing is searched.

**The comparator had not resolved at the 250 ps read, 200 ps after its clock edge, at slow and cold** (ss, 0.665 V, -40 °C,
trim bench, seed 1, a bisection step about 0.7 mV from the threshold), and the latch read mid-swing
there had already given a wrong decision on an earlier step, which moved the threshold by 1.6 mV.
The bisection now reads at 500 ps, 450 ps after the edge, and fails a step whose latch is still
switching.
At typical and slow the thresholds are the same at 250 ps, 500 ps and 1 ns (seeds 1 and 12, by
hand). The same early read had stopped the 64-seed trim sweep at slow, which now runs through.

**The crossings that move the temperature had no band bank start.** The start was known at each
corner's own temperature only, so the benches that use it stopped at slow_cold and fast_hot_low
(``make crossings``). We measured it there the way the corners' values were found, with hand runs
of the ring bench's deck (``ring.deck``, band 0, vctrl held at 0.5 vdd, 5 ps, 30.8 ns, schematic,
doubled wire loads, 2026-12-24), read over 2 ns windows:

===========================  =========  ===========  ===========  ===============
Process, vdd, temperature,   Start (V)  1 to 3 ns    9 to 11 ns   28.6 to 30.6 ns
cscale                                  (GHz)        (GHz)        (GHz)
===========================  =========  ===========  ===========  ===============
ss, 0.665 V, -40 °C, 1.2     -0.12      3.86419      3.86484      3.86621
ss, 0.665 V, -40 °C, 1.2     -0.10      3.86933      3.86956      3.87010
ss, 0.665 V, -40 °C, 1.2     -0.08      3.87450      3.87457      3.87468
ss, 0.665 V, -40 °C, 1.2     -0.07      3.87713      3.87712      3.87715
ss, 0.665 V, -40 °C, 1.2     -0.06      3.87970      3.87967      3.87963
ff, 0.665 V, 125 °C, 0.8     -0.14      4.65783      4.65806      4.65810
ff, 0.665 V, 125 °C, 0.8     -0.12      4.65820      4.65806      4.65810
ff, 0.665 V, 125 °C, 0.8     -0.10      4.65876      4.65805      4.65809
ff, 0.665 V, 125 °C, 0.8     -0.08      4.65954      4.65803      4.65806
ff, 0.735 V, 125 °C, 0.8     -0.12      5.20211      5.20158      5.20154
ff, 0.735 V, 125 °C, 0.8     -0.08      5.20383      5.20155      5.20157
ff, 0.735 V, -40 °C, 1.2     -0.08      6.07256      6.07244      6.07260
===========================  =========  ===========  ===========  ===============

At slow_cold the leakage is least and the banks hardly move in 30 ns, so the start sets the ring's
frequency for the whole run. From -0.12 V the ring speeds up by 0.05%, and from -0.07 V it holds
within 0.001%. At fast_hot_low the leakage is large and every start from -0.14 to -0.08 V reaches
the same frequency within 9 ns. There -0.12 V reads the first 2 ns within 0.003% of it. At the
fast corner's supply and 125 °C the same start reads 0.011% fast in the first 2 ns and -0.08 V
0.044%, which puts the settled start about 0.01 V lower. The supply moves it far less than the
temperature does, but it moves it, so ``ring.BANK_SETTLE_V`` is now keyed on corner, temperature
and supply. It holds -0.07 V at slow_cold and -0.12 V at fast_hot_low, and any other combination
stops the bench. The last row, at fast_passive_high's conditions, shows the fast corner's -0.08 V
holding within 0.001% at cscale 1.2 against the corner's 0.8, so the passive crossings keep their
corners' values. cscale was not tried at slow, where the banks settle within a few nanoseconds
at 125 °C. The twelve hand runs cost 1825 CPU seconds, one ngspice process at a time.

**The write clock's duty trim reached only +1.983% at slow_cold**, against at least 2% for
wck_trim_range_high (``make crossing.slow_cold.doubler``, 2026-12-24, schematic, doubled wire
loads, band banks started at -0.07 V). The steps of k there are 0.124 to 0.140% of a cycle,
against up to 0.171% at slow (125 °C), so the same codes span -2.077 to +1.983% where slow spans
-2.583 to +2.352%. Why the cold shrinks the steps at the slow process was not examined, and k was
not resized. The miss stands in ``doc/crossings.rst``.

**ph180's delay trim missed its rows at both crossings that move the temperature**
(``make crossing.slow_cold.ring`` and ``make crossing.fast_hot_low.ring``, 2026-12-24, schematic,
doubled wire loads, band banks started at -0.07 and -0.12 V). At slow_cold one carry stepped back
by 0.399 ps (tap_delay_monotonic 0), with the largest step rising 0.186 ps and a range of -3.56 to
+4.47 ps. At fast_hot_low every carry rose but the largest step was 0.249 ps against at most 0.2
(tap_delay_step), with steps from 0.151 ps and a range of -5.57 to +5.31 ps. At every named
corner the carries rise and the largest step is 0.160 to 0.171 ps. The bench does not print which
carry fell at slow_cold, and the sweep was not rerun over all 64 codes (``make tap-sweeps``) at
either crossing, so neither cause is known. The misses stand in ``doc/crossings.rst``.

**The trim bench stopped at slow_cold on four seeds in the sensor's fit.** With the band banks'
start measured there, ``make crossing.slow_cold.trim`` (2026-12-24, schematic, doubled wire loads)
stopped on seeds 7, 9, 11 and 16: mode 0's two straight windows, at two codes of ph180's delay
trim, lay less than the fit's 8 mV apart in their ideal readings, so the sensor's gain in that mode
could not be found and no row had a figure there. The same crossing's ring run found one carry of
ph180's delay trim stepping back by 0.399 ps, which may shrink that span, but the cause was not
checked and nothing is fixed (``crossing_misses`` in ``signoff/pending``).
