* Bootstrapped switch tracking onto the hold capacitor

.param vdd=1.2
.param period=333.333n frame={12*period} early=3n
.param wake=10.1u samples=6
.param fin={1913/4096*250k} swing=0.3 vcmi=0.325
.csparam supply={vdd}
.csparam cmi={vcmi}
.csparam count={samples}
.csparam stop_time={wake+samples*frame}
.csparam wake_time={wake}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/bootstrap_switch.spice
.option reltol=1e-4 method=gear

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* input near 117 kHz through 50 ohm
Vin source 0 sin({vdd/2} {swing} {fin})
Rin source in 50

* one sample cycle per conversion after 10 us off, top plate opening 3 ns before EN falls
Ven_n en_src 0 pulse({vdd} 0 {wake} 1n 1n {period-1n} {frame})
Ven en_b_src 0 pulse(0 {vdd} {wake} 1n 1n {period-1n} {frame})
Vtop_n top_src 0 pulse({vdd} 0 {wake} 1n 1n {period-early-1n} {frame})
Ren en_src en_in 50
Renb en_b_src en_b_in 50
Rtop top_src top_in 50
Xen en en_in dvdd 0 sg13g2_inv_2
Xenb enb en_b_in dvdd 0 sg13g2_inv_2
Xtop sample top_in dvdd 0 sg13g2_inv_2

* switch under test
Xsw avdd 0 in out en enb bootstrap_switch

* hold capacitor: four 125 fF units, bottom plate on the switch, and its wiring
XCh1 top out cap_cmim w=9.08e-6 l=9.08e-6 m=1
XCh2 top out cap_cmim w=9.08e-6 l=9.08e-6 m=1
XCh3 top out cap_cmim w=9.08e-6 l=9.08e-6 m=1
XCh4 top out cap_cmim w=9.08e-6 l=9.08e-6 m=1
Cw_hold out 0 50f

* top-plate switch to the OTA input common mode
Vcmi cmi_src 0 {vcmi}
Rcmi cmi_src cmi 50
XMtop top sample cmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(source) v(in) v(out) v(top) v(sample) v(en) v(enb) v(avdd) v(xsw.gate) v(xsw.top) v(xsw.bottom) v(xsw.ctrl) v(xsw.discharge) i(vavdd)
tran 2n $&stop_time

* check every sample: held charge against the source at the instant the top plate opens
let mid = supply / 2
let stored = v(out) - v(top)
let drive_in = v(xsw.gate) - v(in)
let drive_out = v(xsw.gate) - v(out)
let worst = -1
let highest = -1e3
let lowest = 1e3
let weakest = 10
let found = 0
let index = 1
while index le count
  let t_open = -1
  let t_on = -1
  let t_off = -1
  let vin = -10
  let held = -10
  let drive = -10
  let drive_2 = -10
  meas tran t_open when v(sample)=$&mid fall=$&index
  meas tran t_on when v(en)=$&mid rise=$&index
  meas tran t_off when v(en)=$&mid fall=$&index
  if t_open gt 0 and t_on gt 0 and t_off gt t_open
    let t_held = t_off + 40n
    let t_from = t_on + 20n
    let t_to = t_open - 2n
    meas tran vin find v(source) at=$&t_open
    meas tran held find stored at=$&t_held
    meas tran drive min drive_in from=$&t_from to=$&t_to
    meas tran drive_2 min drive_out from=$&t_from to=$&t_to
    if vin gt -10 and held gt -10 and drive gt -10 and drive_2 gt -10
      if drive_2 lt drive
        let drive = drive_2
      end
      let error_mv = (held - (vin - cmi)) * 1000
      echo sample $&index input $&vin error $&error_mv mV gate drive $&drive V
      if abs(error_mv) gt worst
        let worst = abs(error_mv)
      end
      if error_mv gt highest
        let highest = error_mv
      end
      if error_mv lt lowest
        let lowest = error_mv
      end
      if drive lt weakest
        let weakest = drive
      end
      let found = found + 1
    end
  end
  let index = index + 1
end

* print only when every sample was measured
if found eq count
  let track_error_mv = worst
  let track_spread_mv = highest - lowest
  let gate_drive_v = weakest
  print track_error_mv track_spread_mv gate_drive_v
else
  echo only $&found of $&count samples measured
end

* Largest gate-oxide and drain-source voltage of each device in the switch. Source and drain
* swap roles with the signal, so the gate figure is the larger of gate-source and gate-drain.
let vgs_max_v = 0
let vds_max_v = 0
set vgs_name = none
set vds_name = none
let gate_ms = vecmax(abs(v(xsw.gate) - v(in)))
let gate_drain_ms = vecmax(abs(v(xsw.gate) - v(out)))
let gate_ms = gate_ms + (gate_drain_ms - gate_ms) * (gate_drain_ms gt gate_ms)
let drain_ms = vecmax(abs(v(out) - v(in)))
echo "ms gate $&gate_ms V drain $&drain_ms V"
if gate_ms gt vgs_max_v
  let vgs_max_v = gate_ms
  set vgs_name = ms
end
if drain_ms gt vds_max_v
  let vds_max_v = drain_ms
  set vds_name = ms
end
let gate_mn1 = vecmax(abs(v(enb) - 0))
let gate_drain_mn1 = vecmax(abs(v(enb) - v(xsw.bottom)))
let gate_mn1 = gate_mn1 + (gate_drain_mn1 - gate_mn1) * (gate_drain_mn1 gt gate_mn1)
let drain_mn1 = vecmax(abs(v(xsw.bottom) - 0))
echo "mn1 gate $&gate_mn1 V drain $&drain_mn1 V"
if gate_mn1 gt vgs_max_v
  let vgs_max_v = gate_mn1
  set vgs_name = mn1
end
if drain_mn1 gt vds_max_v
  let vds_max_v = drain_mn1
  set vds_name = mn1
end
let gate_mp1 = vecmax(abs(v(xsw.gate) - v(xsw.top)))
let gate_drain_mp1 = vecmax(abs(v(xsw.gate) - v(avdd)))
let gate_mp1 = gate_mp1 + (gate_drain_mp1 - gate_mp1) * (gate_drain_mp1 gt gate_mp1)
let drain_mp1 = vecmax(abs(v(avdd) - v(xsw.top)))
echo "mp1 gate $&gate_mp1 V drain $&drain_mp1 V"
if gate_mp1 gt vgs_max_v
  let vgs_max_v = gate_mp1
  set vgs_name = mp1
end
if drain_mp1 gt vds_max_v
  let vds_max_v = drain_mp1
  set vds_name = mp1
end
let gate_mp2 = vecmax(abs(v(xsw.ctrl) - v(xsw.top)))
let gate_drain_mp2 = vecmax(abs(v(xsw.ctrl) - v(xsw.gate)))
let gate_mp2 = gate_mp2 + (gate_drain_mp2 - gate_mp2) * (gate_drain_mp2 gt gate_mp2)
let drain_mp2 = vecmax(abs(v(xsw.gate) - v(xsw.top)))
echo "mp2 gate $&gate_mp2 V drain $&drain_mp2 V"
if gate_mp2 gt vgs_max_v
  let vgs_max_v = gate_mp2
  set vgs_name = mp2
end
if drain_mp2 gt vds_max_v
  let vds_max_v = drain_mp2
  set vds_name = mp2
end
let gate_mn5 = vecmax(abs(v(xsw.gate) - v(in)))
let gate_drain_mn5 = vecmax(abs(v(xsw.gate) - v(xsw.bottom)))
let gate_mn5 = gate_mn5 + (gate_drain_mn5 - gate_mn5) * (gate_drain_mn5 gt gate_mn5)
let drain_mn5 = vecmax(abs(v(xsw.bottom) - v(in)))
echo "mn5 gate $&gate_mn5 V drain $&drain_mn5 V"
if gate_mn5 gt vgs_max_v
  let vgs_max_v = gate_mn5
  set vgs_name = mn5
end
if drain_mn5 gt vds_max_v
  let vds_max_v = drain_mn5
  set vds_name = mn5
end
let gate_mn8 = vecmax(abs(v(en) - v(in)))
let gate_drain_mn8 = vecmax(abs(v(en) - v(xsw.bottom)))
let gate_mn8 = gate_mn8 + (gate_drain_mn8 - gate_mn8) * (gate_drain_mn8 gt gate_mn8)
let drain_mn8 = vecmax(abs(v(xsw.bottom) - v(in)))
echo "mn8 gate $&gate_mn8 V drain $&drain_mn8 V"
if gate_mn8 gt vgs_max_v
  let vgs_max_v = gate_mn8
  set vgs_name = mn8
end
if drain_mn8 gt vds_max_v
  let vds_max_v = drain_mn8
  set vds_name = mn8
end
let gate_mp3 = vecmax(abs(v(en) - v(avdd)))
let gate_drain_mp3 = vecmax(abs(v(en) - v(xsw.ctrl)))
let gate_mp3 = gate_mp3 + (gate_drain_mp3 - gate_mp3) * (gate_drain_mp3 gt gate_mp3)
let drain_mp3 = vecmax(abs(v(xsw.ctrl) - v(avdd)))
echo "mp3 gate $&gate_mp3 V drain $&drain_mp3 V"
if gate_mp3 gt vgs_max_v
  let vgs_max_v = gate_mp3
  set vgs_name = mp3
end
if drain_mp3 gt vds_max_v
  let vds_max_v = drain_mp3
  set vds_name = mp3
end
let gate_mn6 = vecmax(abs(v(en) - v(xsw.bottom)))
let gate_drain_mn6 = vecmax(abs(v(en) - v(xsw.ctrl)))
let gate_mn6 = gate_mn6 + (gate_drain_mn6 - gate_mn6) * (gate_drain_mn6 gt gate_mn6)
let drain_mn6 = vecmax(abs(v(xsw.ctrl) - v(xsw.bottom)))
echo "mn6 gate $&gate_mn6 V drain $&drain_mn6 V"
if gate_mn6 gt vgs_max_v
  let vgs_max_v = gate_mn6
  set vgs_name = mn6
end
if drain_mn6 gt vds_max_v
  let vds_max_v = drain_mn6
  set vds_name = mn6
end
let gate_mn7 = vecmax(abs(v(xsw.gate) - v(xsw.bottom)))
let gate_drain_mn7 = vecmax(abs(v(xsw.gate) - v(xsw.ctrl)))
let gate_mn7 = gate_mn7 + (gate_drain_mn7 - gate_mn7) * (gate_drain_mn7 gt gate_mn7)
let drain_mn7 = vecmax(abs(v(xsw.ctrl) - v(xsw.bottom)))
echo "mn7 gate $&gate_mn7 V drain $&drain_mn7 V"
if gate_mn7 gt vgs_max_v
  let vgs_max_v = gate_mn7
  set vgs_name = mn7
end
if drain_mn7 gt vds_max_v
  let vds_max_v = drain_mn7
  set vds_name = mn7
end
let gate_mn3 = vecmax(abs(v(avdd) - v(xsw.discharge)))
let gate_drain_mn3 = vecmax(abs(v(avdd) - v(xsw.gate)))
let gate_mn3 = gate_mn3 + (gate_drain_mn3 - gate_mn3) * (gate_drain_mn3 gt gate_mn3)
let drain_mn3 = vecmax(abs(v(xsw.gate) - v(xsw.discharge)))
echo "mn3 gate $&gate_mn3 V drain $&drain_mn3 V"
if gate_mn3 gt vgs_max_v
  let vgs_max_v = gate_mn3
  set vgs_name = mn3
end
if drain_mn3 gt vds_max_v
  let vds_max_v = drain_mn3
  set vds_name = mn3
end
let gate_mn2 = vecmax(abs(v(enb) - 0))
let gate_drain_mn2 = vecmax(abs(v(enb) - v(xsw.discharge)))
let gate_mn2 = gate_mn2 + (gate_drain_mn2 - gate_mn2) * (gate_drain_mn2 gt gate_mn2)
let drain_mn2 = vecmax(abs(v(xsw.discharge) - 0))
echo "mn2 gate $&gate_mn2 V drain $&drain_mn2 V"
if gate_mn2 gt vgs_max_v
  let vgs_max_v = gate_mn2
  set vgs_name = mn2
end
if drain_mn2 gt vds_max_v
  let vds_max_v = drain_mn2
  set vds_name = mn2
end
let gate_mp4 = vecmax(abs(v(enb) - v(avdd)))
let gate_drain_mp4 = vecmax(abs(v(enb) - v(xsw.discharge)))
let gate_mp4 = gate_mp4 + (gate_drain_mp4 - gate_mp4) * (gate_drain_mp4 gt gate_mp4)
let drain_mp4 = vecmax(abs(v(xsw.discharge) - v(avdd)))
echo "mp4 gate $&gate_mp4 V drain $&drain_mp4 V"
if gate_mp4 gt vgs_max_v
  let vgs_max_v = gate_mp4
  set vgs_name = mp4
end
if drain_mp4 gt vds_max_v
  let vds_max_v = drain_mp4
  set vds_name = mp4
end
echo "largest gate voltage on $vgs_name, drain-source on $vds_name"
print vgs_max_v vds_max_v

* Check the switch is settled as the record starts: drift of the boost capacitor's shortfall
* from the supply over the last microsecond off, since the operating point comes from the
* transient fallback. The shortfall is read rather than the voltage to keep the digits.
let shortfall = v(avdd) - v(xsw.top) + v(xsw.bottom)
let shortfall_start = -10
let shortfall_end = -10
let t_from = wake_time - 1u
let t_to = wake_time - 2n
meas tran shortfall_start find shortfall at=$&t_from
meas tran shortfall_end find shortfall at=$&t_to
if shortfall_start gt -10 and shortfall_end gt -10
  let drift_uv = 1e6 * abs(shortfall_end - shortfall_start)
  echo boost capacitor $&shortfall_end V short of the supply at the end of the off time
  print drift_uv
else
  echo "a drift read failed"
end

* supply current while EN has been low for 5 us
let idd_average = 1
meas tran idd_average avg i(vavdd) from=5u to=10u
if idd_average ne 1
  let idd_off_na = -idd_average * 1e9
  print idd_off_na
end
.endc

.end
