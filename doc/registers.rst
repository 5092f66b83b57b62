Registers
=========

The register block is reached through a four-wire serial port (sck, csn, sdi, sdo) in SPI mode 0. The port is oversampled by ckr, so sck must stay below 10 MHz, and each level of sck must last at least three ckr periods. A frame is 24 bits long, most significant bit first, while csn is low: a read flag (1 for a read), a 7-bit address and 16 data bits. The data of a write is committed on the 24th rising edge of sck. In a read the register is latched after the address, and sdo gives its 16 bits on the following falling edges of sck, so the controller samples them on the rising edges. A frame that ends early writes nothing. sdo is low while csn is high.

All registers are 16 bits wide. Bits not listed read as zero and ignore writes. Writes to read-only registers are ignored.

Register map
------------

======= ============== ====== ============================================================
Address Name           Access Reset value
======= ============== ====== ============================================================
0x00    CONTROL        RW     0x0001 with ENABLE_RESET set and TRACK_START clear
0x01    BAND_PRESET    RW     BAND_PRESET (16)
0x02    FINE_PRESET    RW     FINE_PRESET (0x8000)
0x03    NORM_PRESET    RW     NORM_PRESET (0)
0x04    KP             RW     0x0160
0x05    KI             RW     0x006C
0x06    FINE_GAIN      RW     0x047B
0x08    STATUS         RO
0x09    BAND           RO
0x0A    FINE           RO
0x0B    NORM           RO
0x0C    MONITOR        RO
======= ============== ====== ============================================================

The parameters of perlite_logic with the same names set the reset values of CONTROL, BAND_PRESET, FINE_PRESET and NORM_PRESET. The product uses the defaults given in parentheses.

Fields
------

=========== ======= ======================================================================
Register    Bits    Description
=========== ======= ======================================================================
CONTROL     0       Output enable. The output gate opens when this bit and lock are set.
CONTROL     1       Auto-gating off. When set, the gate follows the enable and lock alone. A loss of reference or of the DCO still clears lock.
CONTROL     2       Track start. The sequencer loads the three presets and starts in tracking.
CONTROL     3       Restart. Writing 1 restarts the sequencer. Reads as 0.
BAND_PRESET 4:0     Band code loaded at a track start.
FINE_PRESET 15:0    Fine word loaded at a track start, 8 integer and 8 fractional bits.
NORM_PRESET 11:0    DCO period in TDC steps loaded at a track start, 8.4 fixed point.
KP          11:0    Proportional gain in integer fine codes per DCO period of phase error, 8.4.
KI          11:0    Integral gain in integer fine codes per DCO period per reference period, 4.8.
FINE_GAIN   11:0    Estimate of the fine gain in MHz per integer code, 0.12.
STATUS      0       Lock, as seen by the loop (the output lock is also cleared by lor).
STATUS      1       Loss of reference.
STATUS      2       Frequency monitor error from the last window.
STATUS      3       Calibration failure.
STATUS      4       DCO watchdog: no divided clock for four reference periods.
STATUS      11:8    Sequencer state (see below).
BAND        4:0     Band code driving the bank.
FINE        15:0    Fine word driving the thermometer bank and the sigma-delta.
NORM        11:0    DCO period in TDC steps in use, 8.4.
MONITOR     11:0    div32 edges counted in the last monitor window of 1024 reference periods.
=========== ======= ======================================================================

A restart written together with track start takes the presets written before it.

Sequencer states
----------------

===== =========== ============================================================================
Value State       Activity
===== =========== ============================================================================
0     START       One cycle after reset or restart.
1     BAND        Band search with the fine word at 0x8000.
2     ACQUIRE     Frequency acquisition of the fine word.
3     NORMALISE   TDC gain normalisation.
4     SCALE       Loop gains scaled by the new normalisation.
5     TRACK       Phase loop running, lock detection enabled.
6     FAIL        Calibration failed. The codes hold until a restart or reset.
7     PRESET      Presets loaded at a track start.
===== =========== ============================================================================

Loop gains
----------

The reset values of KP and KI give a bandwidth near 1 MHz and a damping near 0.8 for a fine gain of 0.28 MHz per code and a reference period of 8 ns. With KP at 22 codes per period, a phase error of one DCO period is corrected by 0.049 periods in each reference period, which puts the crossover at 0.98 MHz. A damping of 0.8 needs an integral gain of (0.049 / 1.6)^2 = 9.5e-4 periods per period, which is 0.42 codes per DCO period (108/256 in KI). Both gains are multiplied by four while the TDC code is 0 or 40. A change of KP or KI takes effect in tracking within about 100 reference periods, once the gains have been scaled again by NORM.

The proportional path reaches the fine bank two reference periods after ckr samples the TDC code, and the integral path six.

FINE_GAIN scales the steps of frequency acquisition, and FINE_GAIN / 128 is the margin in counts (3.9 MHz each) by which band search declares the tank out of reach at band 0 or 31.
