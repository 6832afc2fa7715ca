Design failures
===============

Each failure met while building SLIQ, with its cause and its fix, newest at the end of its section.

Loop bench
----------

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
