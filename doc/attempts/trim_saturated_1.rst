Trim saturation, attempt 1: the sensor's paths after its exchange at twice the fins
===================================================================================

Change. Every device of ``quad_sensor`` from the channel inverters to the latches' pre-drivers
(channel and falling-edge inverters, both selectors, both pulse generators, the latches with their
keepers, the pre-drivers; 138 devices) at twice its fins, junction areas with them. The pass gates
of the exchange, the stubs, the mode decoder and the 16-fin output drivers were left as they are.
The copy was made on the netlist of the trim bench's slow folder, not in ``spice/``.

Runs. Hand runs of 2026-12-23 on the trim bench's own code (``benches.trim.Seed.run``: the twelve
windows, the sensor's gain and offset fit, the comparator's thresholds, the replay of the five
loops and the picked-code run) at slow, channel 13, band 0, vctrl 0.2971 V, seeds 1 to 8, against
the same runs of the netlist of the ``.ci/run`` of bcb4b85 (the base). Schematic, doubled wire
loads.

Figures. Seeds with a loop at an end of its range: 5 of 8 (base 6 of 8). The sensor's offset in
the straight order, rms over the seeds, modes 00, 01, 10, 11: 7.7, 6.7, 10.7 and 7.9 mV (base 11.3,
8.7, 15.6 and 13.9 mV). Worst spacing after the calibration 1.51° (base 2.21°), worst single
write-clock cycle 48.28% (base 48.55%). The duty mode's gain fell from 1.47 to 1.66 (base) to 1.29 to
1.42.

Why it missed. The offsets fell by the root of two, as the fins' mismatch predicts, but the
largest (mode 10 on seeds 1 and 6, 19 and 21 mV, about 4.5 ps) still take one order of ph270's
delay loop past the end of its ±4.4 ps with the buffers' own spread on top.
