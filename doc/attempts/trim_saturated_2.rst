Trim saturation, attempt 2: the sensor's paths after its exchange at four times the fins
========================================================================================

Change. As attempt 1, with the same 138 devices at four times their fins.

Runs. As attempt 1: hand runs of 2026-12-23 on ``benches.trim.Seed.run`` at slow, channel 13,
band 0, vctrl 0.2971 V, seeds 1 to 8, schematic, doubled wire loads.

Figures. Seed 3 stopped: its fitted gain in mode 00 was -0.13, so the sensor no longer read that
spacing. Of the other seven, 3 had a loop at an end of its range (base 6 of 8). Straight-order
offsets, rms over the seven, modes 00 to 11: 5.6, 5.9, 8.9 and 5.6 mV. Worst spacing after 1.80°,
worst single write-clock cycle 48.69%.

Why it missed. The offsets no longer fall as the fins grow (8.9 mV in mode 10 against 10.7 at
twice the fins; 13.9 and 17.3 mV on seeds 1 and 6), so something the scaling does not reach, the
pass gates before the exchange or their slower edges into four times the gate load, takes over.
The larger channel inverters load the 2+2-fin pass gates so that on seed 3 the sensor's reading no
longer followed the spacing at all.
