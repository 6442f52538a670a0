bias generator block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice

.param vdd=3.3
.param vddd=1.2
.csparam supply={vdd} half={vdd/2}

* SUPPLY AND EN SHAPES, SET PER CASE
.param vsup=vdd v0=vdd tr=1u e0=vdd t1=1u e1=vdd t2=2u

* CLIENT LOADS, DIODE-CONNECTED HV NMOS
vota ota dota 0
vcmfb cmfb dcmfb 0
vdac dac ddac 0
vservo servo dservo 0
vptat ptat dptat 0
xdota dota dota 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xdcmfb dcmfb dcmfb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xddac ddac ddac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xdservo dservo dservo 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xdptat dptat dptat 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xciok iok 0 cparasitic c=20f

* BIAS
vsup vdda 0 pwl(0 {v0} {tr} {vsup})
ven en_s 0 pwl(0 {e0} {t1} {e1} {t2} {vsup})
ren en_s en 100
xbias vdda 0 en ota cmfb dac servo ptat iok vmid bias

* SPARE DIVIDER, SUBTRACTED FROM THE OFF CURRENT
vdiv vdda_v 0 {vsup}
xr3 vdda_v vmid_v 0 rhigh w=0.5e-6 l=186e-6 m=1 b=0
xr4 vmid_v 0 0 rhigh w=0.5e-6 l=186e-6 m=1 b=0

.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vota) i(vcmfb) i(vdac) i(vservo) i(vptat) i(vsup) i(vdiv) v(iok) v(vmid) v(vdda)

* CURRENTS OVER TEMPERATURE
foreach t 27 -40 85
  set temp=$t
  op
  echo "temp = $t"
  let ota = i(vota)
  let cmfb = i(vcmfb)
  let dac = i(vdac)
  let servo = i(vservo)
  let ptat = i(vptat)
  let supply = -i(vsup)
  let internal = supply - ota - cmfb - dac - servo - ptat
  let iok_level = v(iok)
  let vmid = v(vmid)
  echo "ib_ota = $&ota"
  echo "ib_cmfb = $&cmfb"
  echo "ib_dac = $&dac"
  echo "ib_servo = $&servo"
  echo "ib_ptat = $&ptat"
  echo "supply_current = $&supply"
  echo "internal_current = $&internal"
  echo "iok_running = $&iok_level"
  echo "vmid = $&vmid"
end

* IOK THRESHOLD, DETECTOR COPY SCALED DOWN
foreach t 27 -40 85
  set temp=$t
  set trip = 0
  foreach f 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
    alter @n.xbias.xm75.nsg13_hv_pmos[mult] = $f
    alter @n.xbias.xm76.nsg13_hv_pmos[mult] = $f
    op
    if v(iok) lt half
      set trip = $f
    end
  end
  echo "temp = $t"
  echo "iok_trip_fraction = $trip"
end

* OFF AT 3.6 V
alterparam vsup=3.6
alterparam v0=3.6
alterparam e0=0
alterparam e1=0
reset
foreach t 27 -40 85
  set temp=$t
  op
  let off_current = -i(vsup) + i(vdiv)
  let off_outputs = i(vota) + i(vcmfb) + i(vdac) + i(vservo) + i(vptat)
  let iok_level = v(iok)
  echo "temp = $t"
  echo "off_current_less_divider = $&off_current"
  echo "off_output_sum = $&off_outputs"
  echo "iok_off = $&iok_level"
end

* START-UP CASES
* A case has started when its PTAT current reaches 80 % of the running value at the same
* temperature, which is only about 3.5 uA at ss and -40 C.
set temp=27
alterparam vsup=$&supply
alterparam v0=$&supply
alterparam e0=$&supply
alterparam e1=$&supply
reset
op
let running = i(vptat)
set running = "$&running"
foreach case 1 2 3 4
  if $case = 1
    set label = ramp_1us
    alterparam vsup=$&supply
    alterparam v0=0
    alterparam tr=1u
    alterparam e0=0
    alterparam t1=0.5u
    alterparam e1=1.65
    alterparam t2=1u
    set tend = 20u
  end
  if $case = 2
    set label = ramp_1ms
    alterparam tr=1m
    alterparam t1=0.5m
    alterparam t2=1m
    set tend = 1.05m
  end
  if $case = 3
    set label = en_3v0
    alterparam vsup=3.0
    alterparam v0=3.0
    alterparam tr=1u
    alterparam e0=0
    alterparam t1=1u
    alterparam e1=0
    alterparam t2=1.001u
    set tend = 20u
  end
  if $case = 4
    set label = en_3v6
    alterparam vsup=3.6
    alterparam v0=3.6
    set tend = 20u
  end
  reset
  tran 10n $tend
  meas tran ptat_end find i(vptat) at=$tend
  meas tran iok_end find v(iok) at=$tend
  meas tran vdda_end find v(vdda) at=$tend
  meas tran t_iok when v(iok)=1.5 rise=1
  meas tran ptat_at_iok find i(vptat) when v(iok)=1.5 rise=1
  let started = (ptat_end gt 0.8 * $running) and (iok_end gt vdda_end / 2)
  let fraction = ptat_at_iok / ptat_end
  echo "started_$label = $&started"
  echo "ib_ptat_at_end_$label = $&ptat_end"
  echo "iok_rise_time_$label = $&t_iok"
  echo "current_fraction_at_iok_$label = $&fraction"
end
.endc
.end
