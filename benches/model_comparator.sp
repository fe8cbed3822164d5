Donacyc sub-ADC trip points for the model

.param vdd=1.2
.param period=333.333n gap=4n
.param half={period/2}
.param decisions=12
.csparam supply={vdd}
.csparam cycle={period}
.csparam decide={half}
.csparam count={decisions}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/comparator.spice
.include ../spice/sub_adc.spice
.option reltol=1e-4 method=gear

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vrefp refp_src 0 {vdd/2+0.25}
Rrefp refp_src vrefp 50
Vrefn refn_src 0 {vdd/2-0.25}
Rrefn refn_src vrefn 50

* Inputs of the two sub-ADCs, moved by the control section while p2 is high. Both start at
* zero, the middle of the +-0.5 V range.
Vhp hp_src 0 pwl(0 {vdd/2} 1 {vdd/2})
Vhn hn_src 0 pwl(0 {vdd/2} 1 {vdd/2})
Vlp lp_src 0 pwl(0 {vdd/2} 1 {vdd/2})
Vln ln_src 0 pwl(0 {vdd/2} 1 {vdd/2})
Rhp hp_src inp_high 50
Rhn hn_src inn_high 50
Rlp lp_src inp_low 50
Rln ln_src inn_low 50

* phases: p1 (track) high at zero, p2 (decide, active low here) from half, gap between them
Vp1 p1_src 0 pulse({vdd} 0 {half-gap-1n} 1n 1n {half+gap-1n} {period})
Vp1n p1n_src 0 pulse(0 {vdd} {half-gap-1n} 1n 1n {half+gap-1n} {period})
Vp2n p2n_src 0 pulse({vdd} 0 {half} 1n 1n {half-gap-1n} {period})
Rp1 p1_src p1_in 50
Rp1n p1n_src p1n_in 50
Rp2n p2n_src p2n_in 50
Vlow low_src 0 0
Rlow low_src low_in 50

* drivers on DVDD, shared by both sub-ADCs
Xtrk trk p1n_in dvdd 0 sg13g2_inv_2
Xtrkb trkb p1_in dvdd 0 sg13g2_inv_2
Xlat lat p2n_in dvdd 0 sg13g2_inv_2
Xlowb low_b low_in dvdd 0 sg13g2_inv_1
Xlow low low_b dvdd 0 sg13g2_inv_1

* Two whole sub-ADCs: the first finds the trip point of its +Vref/4 comparator (H), the second
* that of its -Vref/4 comparator (L). Forcing is off.
Xsub_high avdd 0 dvdd 0 inp_high inn_high vrefp vrefn trk trkb lat low low h_high l_high dp_high dn_high sub_adc
Xsub_low avdd 0 dvdd 0 inp_low inn_low vrefp vrefn trk trkb lat low low h_low l_low dp_low dn_low sub_adc

.control
save v(h_high) v(l_low)

* Bisection over the whole +-0.5 V range, one decision a cycle for each comparator. A decision
* must sit within 10% of a rail, or the run prints no trip point.
let lower = 0 * vector(2) - 0.5
let upper = 0 * vector(2) + 0.5
let level = 0 * vector(2)
let applied = level
let undecided = 0
let mid = supply / 2
let k = 0

let t_stop = decide + 100n
stop when time > $&t_stop
let stop_time = count * cycle
tran 10n $&stop_time
while k lt count
  let n = length(time)
  let outputs = 0 * vector(2)
  let outputs[0] = v(h_high)[n-1]
  let outputs[1] = v(l_low)[n-1]
  let index = 0
  while index lt 2
    if outputs[index] gt 0.1 * supply and outputs[index] lt 0.9 * supply
      let undecided = undecided + 1
    end
    if outputs[index] gt mid
      let upper[index] = level[index]
    else
      let lower[index] = level[index]
    end
    let level[index] = (lower[index] + upper[index]) / 2
    let index = index + 1
  end
  let high_out = outputs[0] gt mid
  let low_out = outputs[1] gt mid
  let high_next = level[0] * 1000
  let low_next = level[1] * 1000
  echo decision $&k H $&high_out L $&low_out next $&high_next $&low_next mV
  let k = k + 1
  if k ge count
    break
  end

  * move the inputs 110 ns after LAT, while the track gates are off
  let t_move = (k - 1) * cycle + decide + 110n
  let t_end = t_move + 1n
  let hp_old = mid + applied[0] / 2
  let hn_old = mid - applied[0] / 2
  let lp_old = mid + applied[1] / 2
  let ln_old = mid - applied[1] / 2
  let hp_new = mid + level[0] / 2
  let hn_new = mid - level[0] / 2
  let lp_new = mid + level[1] / 2
  let ln_new = mid - level[1] / 2
  alter @vhp[pwl] = [ 0 $&hp_old $&t_move $&hp_old $&t_end $&hp_new ]
  alter @vhn[pwl] = [ 0 $&hn_old $&t_move $&hn_old $&t_end $&hn_new ]
  alter @vlp[pwl] = [ 0 $&lp_old $&t_move $&lp_old $&t_end $&lp_new ]
  alter @vln[pwl] = [ 0 $&ln_old $&t_move $&ln_old $&t_end $&ln_new ]
  let applied = level
  delete all
  let t_stop = k * cycle + decide + 100n
  stop when time > $&t_stop
  resume
end

* Trip points and offsets from +-Vref/4
if undecided eq 0
  let trip_high_mv = level[0] * 1000
  let trip_low_mv = level[1] * 1000
  let offset_high_mv = trip_high_mv - 125
  let offset_low_mv = trip_low_mv + 125
  print trip_high_mv trip_low_mv offset_high_mv offset_low_mv
else
  echo "$&undecided decisions were not at a rail"
end
.endc

.end
