Common modes wandered in the whole converter
============================================

What was seen
-------------

In a whole-converter transient at tt (``benches/converter.inc`` driven by a scratch deck, 12 us,
gear, reltol 1e-4), the MDAC residues were right but VCMO and the OTA output common mode were not.
Sampled 5 ns before the end of p1, counting from the first sample cycle:

=====  ==============  =========  =========
cycle  output CM (V)   VCMI (V)   VCMO (V)
=====  ==============  =========  =========
1      0.456           0.307      0.464
2      0.346           0.292      0.621
3      0.404           0.325      0.721
8      0.518           0.328      0.712
14     0.550           0.326      0.714
=====  ==============  =========  =========

VCMO also swung between 0.50 V and 0.73 V before the clock started, with nothing switching on it.

Cause
-----

There were two faults, and each hid the other.

1. The VCMO buffer was unstable. Its output pole (gm of MOS on CVCMO, about 2.5 MHz with the
   2u/3u sink) sat below its unity-gain frequency (about 4 MHz with a 1 pF Miller capacitor). An
   AC loop-gain run of the bias generator alone, with the loop broken at the MOI gate, gave a phase
   margin of -7 degrees at tt. The buffer settled into a limit cycle that was slew-limited by the
   one-unit pull-up MOP.
2. The first-stage CMFB switch SB4 dumps its channel charge on VCTL1 when CMB falls. VCTL1 is a
   small node, so O1 rose by 27 to 35 mV in every p1. M2A turns that into 20 uA per side, so VCTL2
   fell by 80 mV and the output common mode fell 85 to 150 mV below VCMO in p1. In sample cycles
   the output reset gates then pulled VCMO down harder than the 5 uA that the buffer can source.
   This was found with a scratch deck of the bias and the OTA with CMA and CMB clocked at 3 MHz
   after warm-up. The output common mode was within 1 mV of VCMO at the end of p2 and 83 mV below
   it at the end of p1.

Fix
---

In the bias generator the sink MOS is now 10u/1u, which raises the output pole, and the mirror MOC
and MOD are 5u/1u so that OG still balances at the mirror voltage. The Miller capacitor COC is
2.4 pF, in series with the 13 kohm nulling resistor ROZ. The buffer loop gain now gives:

=======  =============  ===========  ===================
corner   phase margin   crossover    VCMO (V), no load
=======  =============  ===========  ===================
tt       67 deg         3.0 MHz      0.5981
ss_cold  68 deg         1.9 MHz      0.5388
ss_hot   66 deg         2.1 MHz      0.5378
ff_hot   68 deg         4.0 MHz      0.6561
=======  =============  ===========  ===================

In the OTA, the dummy MDUM (1u, source and drain on VCTL1, gate on CMBB) takes back the SB4 charge,
and C1AP and C1AN are doubled to 75.6 fF (C2AP and C2AN to 37.5 fF, keeping the ratio) so that the
charge that remains moves O1 less. With the clocked deck, the p1 error of the output common mode
fell from 83 mV to 6 mV.

The whole converter was then run again at tt for 8 us. With trap and reltol 1e-3 the run stopped
at 5.56 us with a time step too small, so the table is from the same deck with gear and reltol
1e-3, which ran to the end. Cycle 15 is the sample cycle of the second pass.

=====  ==============  =========  =========
cycle  output CM (V)   VCMI (V)   VCMO (V)
=====  ==============  =========  =========
1      0.588           0.332      0.592
2      0.579           0.332      0.597
3      0.584           0.334      0.598
5      0.588           0.334      0.599
8      0.590           0.334      0.598
14     0.591           0.334      0.598
15     0.591           0.334      0.595
18     0.591           0.334      0.598
=====  ==============  =========  =========

The output common mode settles 7 mV below VCMO at the end of p1 and 2 mV below it at the end of p2.
It is 18 mV low at the end of p1 in the cycle after the first sample cycle and comes down to 7 mV
over about eight cycles. At the tt operating point the bias generator draws 48.8 uW and the OTA 329
uW. The settling, stability and startup benches still pass at tt, ss_cold and ff_hot
(``signoff sim signoff/donacyc.toml settling --corner tt``).

Later change
------------

The buffer's sizes changed again when its loop was measured in warm-up at every corner:
``vcmo_buffer_warmup.rst`` gives the present sizes and margins.
