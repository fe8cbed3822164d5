Model block runs
================

The first cuts of the model's block runs gave wrong parameters in four ways. Each was found in
``signoff sim`` runs of the model bench and its block runs on 2026-12-22.

OTA gain bench in a false state
-------------------------------

At ss_hot a gain sweep that started 0.3 mV off zero gave 48.8 dB where 59.4 dB was right. The
bench holds the CMFB for DC with ideal sources that follow VCMO, and VCMO had settled at the
supply (1.08 V), so the OTA was measured far from its operating point.

``benches/model_ota.sp`` now sets a ``.nodeset`` on VCMO, and ``model_params::collect`` refuses
the run when VCMO lies more than 50 mV from mid-supply. ``benches/ota_gain.sp`` has the same
topology without the check. Its sweeps start at exactly zero and found the right state in these
runs.

Capacitor ratio read through the OTA
------------------------------------

The feedback-factor bench first drove the outputs through the OTA, which fed back to its inputs
in a way that the closed loop of the converter does not, and read Cs/Cf 0.5% low at ss_cold. The
OTA outputs are now held at VCMO by their own sources while the references step.

Operating point by transient fallback
-------------------------------------

At ss_cold the .noise and AC benches failed their operating point, and ngspice fell back to a
transient one without an error. The OTA's noise in hold then read 28 uV instead of 116 uV. The
benches now share one bias generator and set ``rshunt=1e10``, as the stability bench does, and a
block run whose operating point came from the fallback fails the parameter extraction.

Noise sums of OSDI devices
--------------------------

ngspice's per-device noise totals of the OSDI models are not the sums of their sources (one
switch showed 1.5 kV), so ``model_params::noise_split`` adds the sources alone and checks them
against the integrated total. The gate and junction shot noise into floating nodes grows as
1/f^2 in .noise, so reading every source from 100 Hz gave 531 uV instead of 211 uV at ff_hot.
Those sources are now integrated from 1 MHz, one phase's integration time, and every other source
from 1 kHz. Flicker noise below 1 kHz is left out, which ``doc/model.rst`` states.
