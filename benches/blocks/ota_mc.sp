kerquad ota, output offset of the closed core loop over mismatch samples at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice

* Gate levels, bias currents and the DAC's total current at code 32 as the shift servo, the bias
* block and the DAC give them at tt, 3.3 V, 27 C (the levels of benches/core.sp).
.param vdd=3.3 vcm=0.8
.param xc=2.0231 zcp=2.4079 zcm=1.9084
.param ib_ota_ref=9.957u ib_cmfb_ref=4.987u idac=13.663u
.option method=gear reltol=1e-4
.temp 27

.control
set corner = tt_27
.endc

* SUPPLY, QUADS, AMPLIFIER AND SAMPLE LOOP
.include ota_mc_loop.spice
.end
