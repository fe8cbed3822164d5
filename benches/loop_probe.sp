* Tian's double injection at a break in a differential loop

* The probe sits between the driver side A and the load side B of each half. Two copies of the
* loop are run: one with vt = 0.5, a series voltage of 1 between the halves' breaks, and one with
* ip = 0.5 and in = -0.5, a differential current of 1 into the driver side.
.subckt loop_probe a_p a_n b_p b_n vss vt=0 ip=0 in=0
VTP a_p b_p dc 0 ac {vt}
VTN a_n b_n dc 0 ac {-vt}
ITP vss a_p dc 0 ac {ip}
ITN vss a_n dc 0 ac {in}
.ends

.control
* Combination of the two copies. tv is -(v(a_p) - v(a_n)) / (v(b_p) - v(b_n)) in the voltage copy;
* ib is i(vtp) - i(vtn) in the current copy, the part of the injected current that flows through
* the probe into the load side, so 1 - ib flows into the driver side and the current ratio is
* (1 - ib) / ib. The return ratio is (tv ti - 1) / (tv + ti + 2), positive for negative feedback.
define loop_ti(ib) ((1 - ib) / ib)
define loop_return(tv, ib) ((tv * loop_ti(ib) - 1) / (tv + loop_ti(ib) + 2))
* Phase margin from the phase pc of a return ratio at its crossing, in degrees, taken within one
* turn below zero: a lag of 0 to 360 degrees, which a stable or unstable loop has at its crossing.
* Where the phase was unwrapped from a start a turn away (a ratio near its pole at low frequency),
* the turn drops out; a lead at the crossing reads as a lag near 360 and a negative margin.
define loop_margin(pc) (180 + pc - 360 * ceil(pc / 360))
.endc
