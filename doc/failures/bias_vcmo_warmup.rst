OTA warm-up current moved VCMO
==============================

What was seen
-------------

With the OTA outputs held at VCMO, as the reset switches do in warm-up, and VCTL2 tied to VBN by
the refresh switches, the second stage does not balance exactly. Its PMOS sources were 1.2 to
3.2 uA per side stronger than the NMOS devices, and this current flowed into VCMO. With VCMO taken
straight from an 80 kohm divider (20 kohm source resistance), VCMO rose by 70 mV at tt, 145 mV at
ss_hot, 114 mV at ss_cold and 43 mV at ff_hot. This was found with a scratch operating-point deck
of the bias and the OTA in the warm-up state, outputs tied to VCMO.

Cause
-----

The balance rests on ratios between the bias replicas and the second-stage devices at different
drain voltages (M2A at VCMO against M3 at 0.18 V, M2B at VCMO against the VBN diode). The channel
length modulation of the short NMOS devices makes the ratios wrong by a few percent, and the
error changes with the corner, so it cannot be trimmed out.

Fix
---

VCMO is now driven by a buffer in the bias generator: a symmetric OTA whose input drains sit at
equal voltages, with an NMOS sink output, a one-unit PMOS pull-up and Miller compensation into the
VCMO decoupling capacitor. The divider only sets the buffer input (VREFO) and VCMI. With the same
warm-up load, VCMO is now within 6 mV of its target at the four corners, and the bias still draws
48 uW at tt. The buffer sinks up to about 20 uA and sources 5 uA, which covers the warm-up
current because the second stage was sized so that its PMOS side is the stronger one.

Later change
------------

The buffer's sizes changed again when its loop was measured in warm-up at every corner:
``vcmo_buffer_warmup.rst`` gives the present sizes and margins.
