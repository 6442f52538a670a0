kerquad ota, output offset of the closed core loop over mismatch samples at ss, 3.0 V, -40 C, slow passives
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../build/netlist/ota.spice
.include ../../build/netlist/cmfb.spice

* Gate levels, bias currents and the DAC's total current at code 32 as the shift servo, the bias
* block and the DAC give them at ss, 3.0 V, -40 C (the levels of benches/core.sp).
.param vdd=3.0 vcm=0.8
.param xc=2.0545 zcp=2.4164 zcm=1.9168
.param ib_ota_ref=6.893u ib_cmfb_ref=3.452u idac=9.429u
.option method=gear reltol=1e-4
.temp -40

.control
set corner = ss_m40_3v0
.endc

* SUPPLY, QUADS, AMPLIFIER AND SAMPLE LOOP
.include ota_mc_loop.spice
.end
