kerquad whole circuit: calibration at enable with the bias already started, then a 9 by 9 grid
.include cal_circuit.spice

.control
* The SAR's events need no tighter truncation than the analog nodes.
option xtrtol=3
save v(outp) v(outm) v(ready) v(en) v(xdut.strobe_l) v(xdut.decision_l) v(vdda) v(vddd) i(vvdda) i(vvddd)
+ v(xp_source) v(xm_source) v(yp_source) v(ym_source) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.xtrim5) v(xdut.xtrim4) v(xdut.xtrim3) v(xdut.xtrim2) v(xdut.xtrim1) v(xdut.xtrim0)
+ v(xdut.trimh) v(xdut.xtrimh)
tran 20n 86.1u uic
write cal.raw
.endc
