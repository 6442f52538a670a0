kerquad ota, output offset of the closed core loop over mismatch samples at ff, 3.6 V, 85 C, fast passives
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice

* Gate levels, bias currents and the DAC's total current at code 32 as the shift servo, the bias
* block and the DAC give them at ff, 3.6 V, 85 C (the levels of benches/core.sp).
.param vdd=3.6 vcm=0.8
.param xc=1.9424 zcp=2.3446 zcm=1.8452
.param ib_ota_ref=13.484u ib_cmfb_ref=6.753u idac=18.534u
.option method=gear reltol=1e-4
.temp 85

.control
set corner = ff_85_3v6
.endc

* SUPPLY, QUADS, AMPLIFIER AND SAMPLE LOOP
.include ota_mc_loop.spice
.end
