VCMO buffer lost its loop gain in warm-up at ff_hot
===================================================

What was seen
-------------

The stability bench now measures the loop of the VCMO buffer in three states: with the OTA in
hold and in flip-around, and in warm-up, where the OTA outputs sit on VCMO through the MDAC's
reset switches and both CMFB switch sets are closed. On 2026-12-21 at ff_hot
(``signoff sim signoff/donacyc.toml stability --corner ff_hot``) the warm-up loop never
crossed unity: its return ratio was 0.38 at 1 kHz. An operating point of the same deck showed
VCMO 27 mV below its reference and the gate of the sink MOS at 69 mV, so the sink was off.

The warm-up bench (``benches/warmup.sp``), run once the buffer had its range back, showed two
more faults in the same state. At ss_cold the OTA outputs settled 52 mV above VCMO, and VCMI and
VCMO moved by up to 1.3 mV and 1.1 mV from their settled values between 1.2 us and 2.2 us after
PD release.

Cause
-----

In warm-up the OTA's second stage is unbalanced and its outputs pull on VCMO: at ff_hot it
draws about 11 uA from VCMO, at ss_hot it pushes in about 8 uA. The one-unit pull-up MOP sources
only 5 uA at tt, so at ff_hot the buffer ran out of range. With the sink MOS at the density of
the mirror MOC, the load also moved the gate of MOS so far that MOD left saturation and the
first stage lost its gain.

The OTA's warm-up current reached VCMO through 1u/2u reset gates, which are near 100 kohm at
mid-rail at ss_cold, hence the 52 mV.

After PD release VCMO is kicked up by about 0.25 V while the OTA starts, and the buffer has to
slew its Miller capacitor back with the first-stage current. Its slow recovery moved the Cs, Cf
and Ch top plates, which are on VCMI in warm-up, and the divider behind VCMI settled late.

Attempts
--------

Each margin is the lowest of the three states at the worst corner, and the last column gives
the worst warm-up figure of the change. All runs are from 2026-12-21.

=============================================  =====================  ==============================
change                                         margin                 warm-up errors
=============================================  =====================  ==============================
first cut                                      no crossing, ff_hot    not run
MOP four units, MOS 8u/2u, MOC, MOD 2.5u/2u    67.1 deg, ff_hot       52 mV output offset, ss_cold
reset gates 16u/16u, divider halved            not run                1.29 mV VCMI, ss_cold
buffer tail two units                          58.2 deg, tt           0.26 mV VCMO, ss_cold
COC 50x50 um                                   66.1 deg, tt           1.60 mV VCMO, ss_hot
COC 40x40 um, ROZ 26 kohm (kept)               76.2 deg, tt           0.35 mV VCMO, ss_hot
=============================================  =====================  ==============================

Fix
---

MOP is four units (20u/0.5u). MOC, MOD and MOS are 2 um long, MOC and MOD 2.5 um wide, so that
OC and OG sit high enough for MOD to stay saturated, and MOS (8u/2u) balances with MOP alone.
The tail MOT is two units, which slews COC back after the kick, and ROZ is 26 kohm, whose zero
lifts the phase at the crossover of the heavily loaded warm-up loop. The divider had 89 kohm in
all, and was later halved to 45 kohm for the sampling gain at ss_cold (note on the sampling gain
at ss_cold). In the MDAC the output reset gates are 16u/16u, and the outputs now settle within 8.3 mV of
VCMO in warm-up at ss_cold.

With the 89 kohm divider the bias generator drew 67.7 uA at tt, against 40.7 uA before: the divider takes 6.7 uA
more, MOP 15 uA more and the tail 5 uA more. The buffer's margin is 76 to 87 degrees at the four
corners, and the warm-up errors are within 0.35 mV. The startup row still holds (a ratio of
0.99994 at ss_cold, the lowest), and the power-down current at ff_hot is 1.66 uA, against
1.41 uA before.
