* SUPPLY AND REFERENCES
vvdda vdda 0 {vdd}
vmids vmid_source 0 {vdd / 2}
rmid vmid_source vmid 85k
vcms vcm_source 0 {vcm}
rcm vcm_source vcm 1k
ven en_source 0 {vdd}
ren en_source en 100

* INPUTS AT ZERO, X AND Z THROUGH 1 KOHM, Y THROUGH 100 OHM
vxc xc_source 0 {xc}
rxp xc_source xgp 1k
rxm xc_source xgm 1k
ryp vcm_source yp 100
rym vcm_source ym 100
vzp zp_source 0 {zcp}
vzm zm_source 0 {zcm}
rzp zp_source zgp 1k
rzm zm_source zgm 1k

* BIAS AND TRIM CURRENTS THROUGH PMOS MIRRORS
* Every kit device outside the OTA and the CMFB has mm_ok=0, so only the amplifier draws mismatch.
iota pota 0 {ib_ota_ref}
xmota1 pota pota vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1 mm_ok=0
xmota2 ib_ota pota vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1 mm_ok=0
icmfb pcmfb 0 {ib_cmfb_ref}
xmcmfb1 pcmfb pcmfb vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1 mm_ok=0
xmcmfb2 ib_cmfb pcmfb vdda vdda sg13_hv_pmos w=8u l=4u ng=1 m=1 mm_ok=0
itp ptp 0 {idac / 2}
xmtp1 ptp ptp vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1 mm_ok=0
xmtp2 trimp ptp vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1 mm_ok=0
itm ptm 0 {idac / 2}
xmtm1 ptm ptm vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1 mm_ok=0
xmtm2 trimm ptm vdda vdda sg13_hv_pmos w=8u l=5u ng=1 m=1 mm_ok=0

* QUADS AS IN THE CORE, NOMINAL
* quad_in
xqi1 yp xgp a 0 sg13_hv_nmos w=10.2u l=10u ng=1 m=1 mm_ok=0
xqi2 ym xgm a 0 sg13_hv_nmos w=10.2u l=10u ng=1 m=1 mm_ok=0
xqi3 yp xgm b 0 sg13_hv_nmos w=10.2u l=10u ng=1 m=1 mm_ok=0
xqi4 ym xgp b 0 sg13_hv_nmos w=10.2u l=10u ng=1 m=1 mm_ok=0
* quad_out, whose p pin is fbm
xqo1 outm zgp a 0 sg13_hv_nmos w=4u l=10u ng=1 m=1 mm_ok=0
xqo2 outp zgm a 0 sg13_hv_nmos w=4u l=10u ng=1 m=1 mm_ok=0
xqo3 outm zgm b 0 sg13_hv_nmos w=4u l=10u ng=1 m=1 mm_ok=0
xqo4 outp zgp b 0 sg13_hv_nmos w=4u l=10u ng=1 m=1 mm_ok=0

* AMPLIFIER, LOOP CLOSED AT THE OUTPUTS, 10 PF ON EACH
xota vdda 0 a b outp outm cmc ib_ota en trimp trimm vmid ota
xcmfb vdda 0 outp outm vcm cmc ib_cmfb en cmfb
xloadp outp 0 cap_cmim w=81.65u l=81.65u
xloadm outm 0 cap_cmim w=81.65u l=81.65u

.control
* Labels take $corner from the corner's deck; the [0] ends the name before the underscore.
* No .option seed in this deck: setseed before mc_source redraws every device, as in cmp_mc.
* The trim currents are balanced, as at code 31.5. The last sample is read again with 1 uA
* moved from trimm to trimp, which refers the offsets to the folding nodes.
let count = 30
let offsets = vector(count)
let vo_balanced = 0
let per_ua = 0
let seed = 1
while seed le count
  setseed $&seed
  mc_source
  op
  let vo = v(outp) - v(outm)
  let offsets[seed - 1] = vo
  let p = vo * 1e3
  let q = (v(outp) + v(outm)) / 2
  echo "$corner[0]_seed$&seed offset_mv = $&p out_cm = $&q"
  let seed = seed + 1
end

* OUTPUT PER AMPERE
let vo_balanced = v(outp) - v(outm)
let half = @itp[dc]
let p = half + 0.5e-6
alter itp dc = $&p
let p = half - 0.5e-6
alter itm dc = $&p
op
let per_ua = (v(outp) - v(outm) - vo_balanced) * 1e3
echo "$corner[0]_output_per_trim_mv_per_ua = $&per_ua"

* SUMMARY
* sample sigma over the seeds
let p = mean(offsets) * 1e3
echo "$corner[0]_offset_mean_mv = $&p"
let p = sqrt(mean((offsets - mean(offsets)) * (offsets - mean(offsets))) * count / (count - 1)) * 1e3
echo "$corner[0]_offset_sigma_mv = $&p"
let p = p / abs(per_ua) * 1e3
echo "$corner[0]_offset_sigma_na = $&p"
rusage all
.endc
