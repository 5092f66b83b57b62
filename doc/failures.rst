Design failures
===============

Each entry is a failure met while building perlite, with its cause and the fix that was made.

Loop bench and cosimulation
---------------------------

Wide d_cosim ports
   A 100-bit output port of the cosimulated logic did not build, and 32-bit and 64-bit ports built but drove
   the wrong nodes. ngspice's vlnggen shim handles ports of 8 and 16 bits only. The cosimulation wrappers cut
   every bus into 16-bit words, and the bench reads the bit order from the shim's header and refuses any
   other port width.

Wide bridge instance
   ngspice 45 stopped with "realloc: can't allocate -2147483648 bytes" on a dac_bridge instance of 270 bits.
   The loop decks use one bridge instance a bit.

Two Verilator libraries in one deck
   A deck with the logic and a separate cosimulated reference source crashed ngspice with a segmentation
   fault, because both libraries carry the same generated symbols. The bench reference now lives in the same
   Verilator model as the logic, so each deck loads one library.

Fit run started with uic
   The DCO did not start within 20 ns in the first fit run, because uic started the beta multiplier from
   zero current and it needs up to a microsecond. The fit runs now start from the operating point and kick the
   tank with an initial condition on outp and outn only.

Parameter names on long instance lines
   The DCO was unpowered in its first test and the PMOS tail carried no current. From the 100th node of an
   instance line on, ngspice replaces a node named like a parameter (vdd) with the parameter's value, which
   leaves the net disconnected. Long instance lines in dco.sp, perlite.sp and the benches name the supply
   net supply.

Inline comments
   ngspice read the text after " * " on a device line as parameters, and a test line took w=50u from its
   comment. Size reasons on device lines follow ";" or "$".

Fit segments
   The band bank barely tuned in the loop fit run. Its switches turn off through 100 k, which takes several
   nanoseconds, so a segment that turned a band bit off still carried its capacitance. The fit now starts at
   band 0 and every later segment only turns bits on.

Fit operating point at fast
   The model bench's timing run stopped at fast with "Transient op failed, timestep too small": the operating
   point found the bias block's zero-current state. The deck sets nodesets on the bias nodes, as the
   start-up bench does; the operating point then converges at tt, slow and fast.

Tank trim
   band_low missed by 0.32 GHz and fine_step read 619 kHz. The trim in dco.sp was sized for a 0.72 pF bank
   floor, but the banks measure 0.25 pF. The trim is now 20 um a side (0.6 pF).

DCO core and bias
----------------

Loop gain at slow and cold
   A 96 um pair gave a loop gain of 1.89 at slow and cold. The pair is now 192 um a side (2.35).

PMOS tail below the pair
   A tail below the pair needs vdd = Vgs,n + Vsg,p + vb_tail and passed only 0.28 mA at slow and cold. The
   tail feeds the coil's centre tap instead, so dco_core has a ct port.

Buffer second stage
   A DC-coupled second stage in dco_buffer sat off its switching point at slow. It is AC-coupled and
   self-biased too. At slow and cold with 1.14 V the buffer still does not reach the rails with a 0.33 V
   tank swing; this is open.

Operating point at slow and cold
   The operating point of the start-up deck converged to the beta multiplier's zero-current state. The deck
   sets nodesets on the bias nodes.

Replica after the pair grew
   The bias replica was sized for the 96 um pair. It is now a two-finger pair replica with the copy device
   retrimmed to 2.4 um (5.04 mA at typical).

Divider
-------

Retiming flop at slow
   r1 on clk missed setup at slow, so divr2 came one period late. r1 and r0 are clocked one inverter pair
   behind clk, a delay that tracks the ripple delay.

Hold glitch
   r1 dipped below mid-rail on every clock edge while holding 1. The precharged-node stack is 1.5 um and the
   output stack 1.2 um.

divr2 lag at slow
   r0's data came through the large divr buffer and landed in its setup window, giving 275 ps. A separate
   inverter feeds r0, and r0 stays an exact copy of r1.

TDC and reference path
----------------------

Stop pulse shorter than the capture
   A stop pulse that ended before the capture flipped the arbiters, and -3.5 ns read 40. A stop-hold gate
   keeps stop high until start falls, with a matching tied input in the start mux.

Arbiter load
   The capture flop loaded one latch output only, giving offsets of about 12 ps of opposite sign on NOR and
   NAND stages and codes that went backwards. The other output carries a copy of the flop input.

Time-step tolerance
   At ngspice's default trtol of 7 the vernier edges drifted by up to 20 ps a stage. The TDC's benches and
   the loop decks use trtol=1.

Metastable capture
   At slow a metastable arbiter was captured and one q bit sat mid-rail for 6 ns. The capture clock is taken
   from s39, which gives about 130 ps more resolve time (capture 3.085 ns at slow). A keeper on the flop
   output is the next step if it returns.

Output gate
-----------

Driver stages
   Fan-out-4 stages did not reach full swing at slow. The chain is a NAND and five inverters at fan-out 2.

Latch timing
   A pass-gate latch and an inverter took about 100 ps at slow, so the enable changed while the NAND's clock
   was high. A clocked inverter drives the NAND directly.

Reset sweep at slow
   Two synchroniser flops gave late resolution and runts in the reset sweep at slow. A third flop was added.

Logic
-----

Phase loop timing
   The PI path took about 21 ns at slow with multipliers and ripple adders. The proportional gain is a table,
   the word and integrator use carry-select sums, and the integral path is pipelined.

TDC code ahead of the first flop
   Counting the ones of q before the first flop broke the capture-to-ckr budget. q goes straight into flops.

Dropout during a calibration window
   A synchronised dropout flag let a window that spanned the outage complete. The abort comes directly from
   the hold reset domain.

Fine word at its end
   A tank beyond reach made the fine word bounce off its end, so cal_fail never set. The detector watches
   the integrator.

Acquisition
   Frequency acquisition oscillated at 0.5 MHz a code and used every window. The step halves after a sign
   change. It still stops only on a count error of exactly zero, which makes lock from reset 45 to 63 us at
   typical in the model; ending on an error of one count or less is the next change.
