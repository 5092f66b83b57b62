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
