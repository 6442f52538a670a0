.subckt core vdda vss vcm xgp xgm yp ym zgp zgm outp outm fbp fbm ib_ota ib_cmfb en trimp trimm vmid

* QUADS
* quad_out sees fbm on its op pin, so the product comes out positive
xqi xgp xgm yp ym a b vss quad_in
xqo zgp zgm fbm fbp a b vss quad_out

* AMPLIFIER AND COMMON-MODE LOOP
xota vdda vss a b outp outm cmc ib_ota en trimp trimm vmid ota
xcmfb vdda vss fbp fbm vcm cmc ib_cmfb en cmfb
.ends core
