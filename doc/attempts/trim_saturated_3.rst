Trim saturation, attempt 3: the sensor's paths after its exchange at eight times the fins
=========================================================================================

Change. As attempt 1, with the same 138 devices at eight times their fins, to see where the
offsets stop falling.

Runs. As attempt 1: hand runs of 2026-12-23 on ``benches.trim.Seed.run`` at slow, channel 13,
band 0, vctrl 0.2971 V, seeds 1 to 8, schematic, doubled wire loads.

Figures. Three seeds stopped on a sensor gain outside 0.5 to 2.0 (mode 10 on seeds 3 and 7, 0.29
and -0.77; mode 00 on seed 8, 0.31). Of the other five, 3 had a loop at an end of its range.
Straight-order offsets, rms over the five, modes 00 to 11: 5.0, 9.5, 9.5 and 4.7 mV. Worst spacing
after 2.75°.

Why it missed. The offsets do not fall past about 5 to 10 mV (1 to 2 ps at slow), and the sensor
stops reading on more seeds as its gates grow against the pass gates that drive them. Sizing
alone does not bring the sensor's offsets after its exchange inside the delay trims' range. What
is left is a reading without them (the exchange also made at pa and pb, both exchanges chopped
faster than the averagers, so that each order reads the spacing and not the offset), a sensor
offset trim as a sixth loop, or delay trims with more range at the same step; each changes the
plan's calibration and needs its review. The row stays open with its best figure, 4 of 16 seeds
at typical, 12 at slow and 1 at fast in CI.
