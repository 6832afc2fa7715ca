SLIQ register map
=================

Software reaches SLIQ through the APB slave of its logic (``sliq_apb_regs``), which runs on the
250 MHz reference like the rest of the logic. Eleven 32-bit registers at byte addresses 0x00 to
0x28 hold the control bits, the channel, the status and the read-back of the band and the five
calibration codes, with override and rerun registers for bring-up. The start itself runs in
hardware: once ENABLE is set the logic presets the loop, searches the band, waits for lock and
runs the five trim loops, so software only picks the channel, sets ENABLE and watches STATUS. How
each step works is described in the SLIQ logic notes. The C bring-up driver in ``driver/``
follows the sequence below.

Registers
---------

Access is RW (read and write), RO (read only, a write is ignored without an error), W1C (read,
and cleared by writing 1) or WO (write only, reads 0). Unused bits read 0.

=======  ==============  ============  =====  ==========  ======  =============================================
Address  Register        Field         Bits   Reset       Access  Function
=======  ==============  ============  =====  ==========  ======  =============================================
0x00     CTRL            ENABLE        0      0           RW      starts the sequence, 0 powers the core down
0x00     CTRL            AUTO_RELOCK   1      0           RW      the first loss of lock searches again
0x00     CTRL            TRIM_BYPASS   2      0           RW      no trim loops, every code 0
0x00     CTRL            BAND_OVR      3      0           RW      no band search, OVERRIDE.BAND used
0x00     CTRL            TRIM_OVR      4      0           RW      no trim loops, the override codes loaded
0x04     CHANNEL         N             3:0    10          RW      divide ratio N, 10 to 13
0x08     STATUS          LOCKED        0      0           RO      lock detector qualified
0x08     STATUS          LOSS_OF_LOCK  1      0           W1C     a loss of lock since the last clear
0x08     STATUS          BAND_FAIL     2      0           RO      no band holds lock, logic in FAIL
0x08     STATUS          TRIM_SAT      3      0           RO      any bit of SATURATED set
0x08     STATUS          TRIM_DONE     4      0           RO      the calibration or rerun has finished
0x08     STATUS          STATE         10:8   0           RO      sequencer state
0x08     STATUS          SATURATED     20:16  0           RO      bit 16 + n: loop n ended at its range
0x0C     BAND            BAND          3:0    0           RO      band in use
0x10     TRIM            C             4:0    0           RO      ring trim code
0x10     TRIM            QA            12:8   15          RO      ring trim word qa = 15 + c
0x10     TRIM            QB            20:16  15          RO      ring trim word qb = 15 − c
0x14     COUNT           COUNT         7:0    0           RO      fb edges of the last band trial or lock window
0x18     OVERRIDE        BAND          3:0    0           RW      band for BAND_OVR
0x18     OVERRIDE        C             12:8   0           RW      ring code for TRIM_OVR
0x1C     ID              ID            31:0   0x534C4951  RO      "SLIQ" in ASCII
0x20     CODES           T180          5:0    0           RO      ph180 delay trim code
0x20     CODES           T270          13:8   0           RO      ph270 delay trim code
0x20     CODES           U180          21:16  0           RO      ph180 duty trim code
0x20     CODES           K             28:24  0           RO      write-clock duty trim code
0x24     OVERRIDE_CODES  T180          5:0    0           RW      t180 for TRIM_OVR
0x24     OVERRIDE_CODES  T270          13:8   0           RW      t270 for TRIM_OVR
0x24     OVERRIDE_CODES  U180          21:16  0           RW      u180 for TRIM_OVR
0x24     OVERRIDE_CODES  K             28:24  0           RW      k for TRIM_OVR
0x28     RERUN           LOOP          2:0    0           WO      reruns loop 0 to 4 from its present code
=======  ==============  ============  =====  ==========  ======  =============================================

Every code is two's complement. The analog core takes the words in offset binary, and the block
converts them on the way out. For example, after a calibration that left t180 at 7, t270 at −11,
u180 at 5 and k at −3, CODES reads 0x1D05_3507, and c at −2 reads TRIM as 0x0011_0D1E.

A write takes effect at the rising edge that ends its access phase, and prdata and pslverr are
valid during that phase. pready is always high, so there are no wait states. Three kinds of
transfer raise pslverr and change nothing:

* any access to an unmapped address, which is one above 0x28 or not a multiple of 4 (a read
  returns 0);
* a CHANNEL write whose whole word is not 10 to 13;
* a RERUN write whose word is not 0 to 4, or that comes outside LOCKED, or with TRIM_BYPASS or
  TRIM_OVR set.

The sequencer acts on a CTRL, CHANNEL or RERUN write one edge after the write lands. Every APB
transfer takes at least two cycles, so the transfer that follows such a write already reads the
state it led to. LOSS_OF_LOCK is sticky, and a loss in the same cycle as its clear wins. COUNT
holds the raw count, about 32 near the target in a 32-cycle band trial and exactly 32 every 32
cycles while lock holds.

=====  =======  ====================================================
STATE  Name     Meaning for software
=====  =======  ====================================================
0      OFF      core powered down
1      PRESET   vctrl held at vmid before the search
2      SEARCH   band search running
3      ACQUIRE  pump on, waiting for lock
4      TRIM     locked, trim loops running
5      LOCKED   locked and calibrated, the write clock can be used
6      LOST     lock lost, the detector qualifying again
7      FAIL     BAND_FAIL set, pump off, waiting for software
=====  =======  ====================================================

The CTRL bits other than ENABLE are read when they are needed, not when they are written.
AUTO_RELOCK counts at each loss of lock, BAND_OVR at the end of PRESET, and TRIM_BYPASS and
TRIM_OVR at lock and at a RERUN write. A change while the loop runs therefore acts at the next
start, which a CHANNEL write gives at once.

Bring-up
--------

Power-up and enable
~~~~~~~~~~~~~~~~~~~

After ``rst_n`` the block sits in OFF with the core powered down. Software first reads ID and
expects 0x534C4951. It then writes CHANNEL with N, which in OFF only sets the divider, and CTRL
with ENABLE and whatever options it wants (AUTO_RELOCK in most systems). Channel 12, for example,
runs the ring at 3.0 GHz and the write clock at 6.0 GHz. Because ENABLE does not clear
LOSS_OF_LOCK, the flag of an earlier run is cleared next by writing 1 to it.

Wait for lock
~~~~~~~~~~~~~

Software polls STATUS until LOCKED or BAND_FAIL is set. By the logic's own cycle counts at the
250 MHz reference (SLIQ logic, Cold start), a start locks within 3.53 µs of the
ENABLE write on the band it searched, or within 5.93 µs on the alternate band after a timeout.
A start that cannot lock sets BAND_FAIL 1482 cycles (5.93 µs) after the write. A wait of 6.4 µs
therefore covers every start that has no loss of lock on the way.

Calibration
~~~~~~~~~~~

At lock the logic enters TRIM and runs the five trim loops by itself, one after another. Each loop
steps its word one code a comparator decision in two orders and keeps the code midway between
them:

====  ========  ====  ===========  ==================================  ==============
Loop  Name      Word  Codes        Trims                               SATURATED bit
====  ========  ====  ===========  ==================================  ==============
0     delay180  t180  −32 to 31    ph180's delay against ph0           16
1     ring      c     −15 to 15    the ring's 0° to 90° spacing        17
2     delay270  t270  −32 to 31    ph270's delay against ph90          18
3     duty180   u180  −32 to 31    ph180's duty against ph0's          19
4     wck       k     −16 to 15    the write clock's duty              20
====  ========  ====  ===========  ==================================  ==============

A loop whose null lies past an end of its word stops there, sets its SATURATED bit and TRIM_SAT,
and the calibration goes on with the next loop. When the last loop finishes, TRIM_DONE is set and
the state moves to LOCKED. By the logic's counts (SLIQ logic, Trim loops), the whole calibration
takes 1.28 µs with every null at its start code and 24.7 µs at most, so software waits up to 25 µs for TRIM_DONE with LOCKED still set. It then
reads SATURATED. The write clock and the phases are usable from then on.

Every full calibration (after the first lock, after a CHANNEL write and after a relock that
searched again) starts every word at code 0, so its result does not depend on an earlier channel.

Reading band and codes
~~~~~~~~~~~~~~~~~~~~~~

BAND gives the band in use, CODES the four tap and write-clock codes and TRIM the ring code with
its two words. They read the words on the ports, so they move while a trim runs and are only
final once TRIM_DONE is set. COUNT is for debug.

Channel change
--------------

A CHANNEL write with a new N (or the same one) in any state but OFF restarts the sequence at
PRESET, whatever AUTO_RELOCK says. LOCKED, TRIM_DONE, TRIM_SAT and BAND_FAIL clear at the next
edge and the count of losses starts again from zero. Software clears LOSS_OF_LOCK and then waits
for lock and for TRIM_DONE exactly as after ENABLE. The write clock is not usable from the write
until TRIM_DONE.

Rerun of one loop
-----------------

A null drifts a little with temperature and supply after the calibration. Writing RERUN with a
loop number reruns that loop alone, from its present code, with the other four words held. The
write is taken only in LOCKED with TRIM_BYPASS and TRIM_OVR clear. At the next edge the state
moves to TRIM and TRIM_DONE and the loop's SATURATED bit clear. TRIM_DONE is set again when the
loop ends, after 4 decisions of 16 cycles (256 ns) when the null has not moved and after 97
decisions (6.2 µs) at most. Software waits for it as for the calibration. Because the word only
moves one code at a time from where it was, a rerun can be made while the write clock is in use.

Overrides
---------

The overrides are for bring-up and debug. Software writes OVERRIDE and OVERRIDE_CODES before it
sets ENABLE (or before a CHANNEL write), with the override bits in the same CTRL write.

* BAND_OVR skips the search and acquires on OVERRIDE.BAND. There is no alternate band, so a
  timeout or the second loss of lock goes straight to FAIL.
* TRIM_OVR loads OVERRIDE.C and the four codes of OVERRIDE_CODES at lock and skips the trim loops.
  An OVERRIDE.C of −16 is taken as −15.
* TRIM_BYPASS skips the trim loops with every code at 0. TRIM_OVR wins when both are set.

With TRIM_OVR or TRIM_BYPASS, TRIM_DONE stays low and the comparator is not clocked, so software
waits for LOCKED only, and a RERUN write is refused.

Errors
------

==============  ====================================  =================================================
Error           STATUS                                Software
==============  ====================================  =================================================
Band fail       BAND_FAIL, STATE FAIL                 reports it, then a CHANNEL write or ENABLE cleared
Loss of lock    LOSS_OF_LOCK, LOCKED clear            reports it, clears it, waits for lock and TRIM_DONE
Saturated loop  TRIM_SAT, SATURATED bit, TRIM_DONE    reports the loop, may rerun it later
Refused write   pslverr                               reports it, nothing was changed
==============  ====================================  =================================================

Band fail
  BAND_FAIL is set when no band holds lock: the searched band and its alternate both time out,
  or the loss count runs out (the third loss, or the second with BAND_OVR or after a timeout's
  retry). In FAIL the core stays powered with vctrl preset and the band held. The logic never
  leaves FAIL on its own, only by a CHANNEL write or by ENABLE cleared.

Loss of lock
  The lock detector drops LOCKED when ``fb`` has drifted a whole reference cycle, and sets
  LOSS_OF_LOCK. Without AUTO_RELOCK the logic waits in LOST with the pump on and returns to
  LOCKED with the codes kept once lock qualifies again (or to TRIM if the loss cut the
  calibration short). With AUTO_RELOCK it searches and calibrates again. Whatever AUTO_RELOCK
  says, the second loss since the last fresh start retries the alternate band and calibrates
  again, and the third sets BAND_FAIL. The write clock must be taken as bad from the loss until
  software has seen LOCKED and TRIM_DONE again.

  When a wide move of temperature or supply after lock takes the channel out of the held band's
  reach (SLIQ datasheet, Operating conditions), lock never qualifies again. Without AUTO_RELOCK
  the logic then waits in LOST until software acts, and software whose wait for lock runs out
  restarts the sequence with a CHANNEL write (``sliq_set_channel``, and the same channel will
  do), which searches the band where the part now is and starts the count of losses again from
  zero. With AUTO_RELOCK the first loss since the start searches again by itself, but each loss
  counts toward BAND_FAIL with no time window, as any loss does, and only a CHANNEL write or a new
  ENABLE starts the count again.

Band at the rail
  A band just short of the channel with vctrl at the rail qualifies lock, then slips every few
  microseconds. Software sees LOCKED, then LOSS_OF_LOCK during or after the calibration, and in
  the end BAND_FAIL (the logic notes, Band at the rail, give the times). For this reason a
  bring-up must not take the first LOCKED as final, and it checks LOSS_OF_LOCK along with
  TRIM_DONE.

Saturated loop
  TRIM_DONE is still set and the other loops have run, but the saturated word sits at an end of
  its range and its error is not nulled. Software reports the loop. A rerun after the part has
  warmed up can bring the null back in range, and a loop that saturates again points at the
  part.

Power down
----------

Writing CTRL with ENABLE clear turns everything off at the next edge: ``en`` drops, LOCKED
clears, and the band and every code go to 0 with the sensor and the comparator clock stopped.
BAND_FAIL, LOSS_OF_LOCK, TRIM_SAT, SATURATED and TRIM_DONE keep the last run's result until ENABLE
is set again, and the start that follows counts losses of lock from zero.

Driver
------

The driver in ``driver/sliq.h`` and ``driver/sliq.c`` is plain C that g++ builds (``make driver``
gives ``build/driver/libsliq.a``, with ``-O2 -Wall -Wextra -Werror``). The integrator supplies
``read32``, ``write32`` and ``delay_ns`` hooks with a context pointer, and every wait takes a
poll count, with ``delay_ns`` of ``poll_ns`` (256 ns unless changed) between its reads.
``sliq_polls`` turns a time into a poll count, and the header gives the budgets above as
``SLIQ_LOCK_WAIT_NS`` and ``SLIQ_CALIBRATION_WAIT_NS``.

=======================  ============================================================
Function                 Step
=======================  ============================================================
sliq_init                takes the hooks and checks ID
sliq_enable              CHANNEL, CTRL with ENABLE and options, LOSS_OF_LOCK cleared
sliq_set_channel         CHANNEL, LOSS_OF_LOCK cleared
sliq_wait_lock           polls for LOCKED or BAND_FAIL
sliq_wait_calibration    polls for TRIM_DONE with LOCKED, then reads SATURATED
sliq_rerun               checks LOCKED and the overrides, writes RERUN and waits
sliq_set_overrides       OVERRIDE and OVERRIDE_CODES, with the codes checked
sliq_power_down          CTRL cleared, polls for OFF
sliq_check               STATUS as one error code
sliq_read_band           BAND
sliq_read_codes          CODES and TRIM as five signed codes
=======================  ============================================================

Every function returns 0 or a negative error code. Band fail, loss of lock and each loop's
saturation have codes of their own, and ``sliq_check`` and the waits give them in that order of
precedence, the lowest saturated loop first:

============================  =====  ===========================================================
Code                          Value  Meaning
============================  =====  ===========================================================
SLIQ_OK                       0
SLIQ_ERR_ARGUMENT             −1     bad argument, nothing sent on the bus
SLIQ_ERR_BUS                  −2     write32 reported pslverr
SLIQ_ERR_ID                   −3     ID does not read 0x534C4951
SLIQ_ERR_TIMEOUT              −4     the poll count ran out
SLIQ_ERR_STATE                −5     not enabled, or a rerun outside LOCKED or with an override
SLIQ_ERR_BAND_FAIL            −6     BAND_FAIL
SLIQ_ERR_LOSS_OF_LOCK         −7     LOSS_OF_LOCK, still set until ``sliq_clear_loss_of_lock``
SLIQ_ERR_SATURATED_DELAY180   −8     loop 0 saturated
SLIQ_ERR_SATURATED_RING       −9     loop 1 saturated
SLIQ_ERR_SATURATED_DELAY270   −10    loop 2 saturated
SLIQ_ERR_SATURATED_DUTY180    −11    loop 3 saturated
SLIQ_ERR_SATURATED_WCK        −12    loop 4 saturated
============================  =====  ===========================================================

A typical bring-up is then:

.. code-block:: c

   struct sliq device;
   int error = sliq_init(&device, &bus);

   if (error == SLIQ_OK)
       error = sliq_enable(&device, 12, SLIQ_CTRL_AUTO_RELOCK);
   if (error == SLIQ_OK)
       error = sliq_wait_lock(&device, sliq_polls(&device, SLIQ_LOCK_WAIT_NS));
   if (error == SLIQ_OK)
       error = sliq_wait_calibration(&device, sliq_polls(&device, SLIQ_CALIBRATION_WAIT_NS));

``tests/test_driver.py`` builds the driver with g++ into a shared library and runs it through
ctypes against the register-level model of the logic and its plant at the committed parameter
files of each corner, one APB transfer two reference cycles and the delay hook whole cycles. Its
cases are a bring-up at every corner, a calibration that cannot succeed (the ring out of range),
each loop saturating, a loss of lock with and without AUTO_RELOCK, a band that slips at the rail,
a lock that never comes (the wait runs out, also with the reference stopped), channel changes,
reruns, overrides and power down. The same file checks this table against the RTL's read mux and
addresses, the model's reset values and writable bits, and the driver's header.
