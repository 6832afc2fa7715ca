CPU time, attempt 1: every bench's runs cut with its figures held
=================================================================

Change. Each bench was profiled and cut where its printed figures stayed within a stated
tolerance of the run before (every tolerance, and the largest change found, is in the design
notes, CPU cost). Rows, corners, seeds, devices and loads were kept. What was kept:

- trim bench: the picked-codes run stops 2.7 ring periods after its start instead of 3.2.
- loop bench: the settling run's pre-run at a 10 ps step, and the transistor pre-run at 10.5 ns,
  run again to 13 ns only when the step comes late.
- ring bench: the bands read for frequency alone run in chains that only switch band bits on,
  read one period after a skipped one.
- pump bench: one nested DC sweep a seed in place of three sweeps and five operating points.
- jitter bench: kicks 1 + 13/30 periods apart and reads that close at the next kick.

Runs. Each bench before and after at typical and one more corner, ``signoff sim
signoff/sliq.toml BENCH --corner CORNER`` under ``taskset`` on one or two cores of this machine
while other runs shared it (2026-12-24, schematic, doubled wire loads). The load was 12 to 25 on
eight cores, so the CPU seconds swing by 10 to 15% between runs of the same deck, and the savings
below come from ngspice's own step and iteration counts where the bench printed them.

Figures. Trim bench: 13 to 21 CPU s a corner (of about 1900). Loop bench: 37 CPU s at typical and
19 at slow (of about 900). Ring bench: 9.7% and 11.0% fewer time steps at typical and slow (of
about 800 CPU s). Pump bench: about 40 CPU s a corner (of about 290). Jitter bench: 591 to 530
CPU s. Doubler and model benches: no change kept. The same day the trim bench's closed run began
to start each checked decision from the step before it and to wait out the logic's 52 ns strobe,
which adds 200 to 270 CPU s at typical, so the spec check is about where it was.

Why it missed. Every deck runs at its maximum step for 98 to 99.8% of its time points, so its
cost is its simulated time times its devices. The larger steps that were tried moved figures past
their tolerances (the trim windows at 7 ps moved spacings by up to 0.89 degrees; the doubler at
2.5 ps moved the largest k step from 0.162 to 0.191%; the settling run at 6 ps moved the held
cycles at fast from 55 to 62, and at 8 ps stopped on its time step), and shorter reads or settles
moved them too (the trim windows with a 0.4 ns settle picked other codes on 14 of 16 seeds at
typical). ngspice starts with the kit's models in 0.02 to 0.3 s, so putting short decks into one
process saves nothing. The trim bench alone costs about 90 CPU minutes over the three corners,
twelve windows of the whole chain for each of 16 seeds, and the plan's own budget before the five
loops' measurements was 103 to 121.5 CPU minutes. Holding 120 needs fewer windows or seeds, a
shorter read, or fewer devices in the chain, which changes what the benches measure or the plan,
not a bench's code alone.
