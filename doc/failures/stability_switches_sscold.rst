Hold phase margin at ss_cold with small switches
================================================

What was seen
-------------

``signoff sim signoff/donacyc.toml stability --corner ss_cold`` gave a hold phase margin of 40
degrees (flip-around 66), where tt, ss_hot and ff_hot gave 90 to 94. The hold loop gain showed a
notch near 60 MHz with a fast phase drop.

Cause
-----

The bench modelled the MDAC switches as transmission gates of 2 um NMOS and 4 um PMOS at minimum
length. At 1.08 V and -40 C both halves are barely on at mid-supply, and the gate in series with
the hold capacitor Ch forms a pole and zero pair with it inside the loop.

Fix
---

The bench's switches were widened to 8 um NMOS and 16 um PMOS, and the MDAC's Ch output gate
took the same size. The margins in this note, 40 degrees before and 83 after, were read with the
sign of the current ratio flipped and on stand-in loads (note "OTA hold loop margin read with a
flipped current ratio and stand-in loads"). The bench now loads the loops with the MDAC itself.
The Ch output gate is now 8 um NMOS and 20 um PMOS, and with the OTA's 2.4 kohm zero resistor the
hold margin at ss_cold is 66.1 degrees (``signoff sim`` run of 2026-12-22).
