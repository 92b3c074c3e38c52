Sugtar sampler SFDR bench
* ==============================================================================
* sampler_sfdr.sp : sampler pair distortion, on-resistance and power
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/sampler.sp
.param vdd=1.8 vref=1.0 vcm=0.9
.csparam supply_volts={vdd}

.param fin=968.75k amp=0.2375 period=500n width=93.75n edge=0.2n delay=20n

* ---- Supplies ------------------------------------------------------------------

VDDA  vdda  0 {vdd}
VDDR  vddr  0 {vdd}

* ---- Sampler under test ------------------------------------------------------------

VSP   srcp  0 SIN({vcm} {amp} {fin} 0 0 0)
VSN   srcn  0 SIN({vcm} {-amp} {fin} 0 0 0)
RSP   srcp  vinp 1k
RSN   srcn  vinn 1k

VTRK  trk_src 0 PULSE(0 {vdd} {delay} {edge} {edge} {width-edge} {period})
RTRK  trk_src trk 200
VCAL  cal_src 0 0
RCAL  cal_src cals 200
VPD   pd_src  0 0
RPD   pd_src  pd 200

XSAMP vinp vinn topp topn trk cals pd vdda 0 sampler

* capacitor DAC top plate stand-in (5.35 pF) and comparator input (53 fF)
XLP1  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP2  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP3  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP4  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP5  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP6  topp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLP7  topp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XLP8  topp 0 sky130_fd_pr__cap_mim_m3_1 w=5  l=5
XLN1  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN2  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN3  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN4  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN5  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN6  topn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XLN7  topn 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XLN8  topn 0 sky130_fd_pr__cap_mim_m3_1 w=5  l=5

* ---- On-resistance fixture ---------------------------------------------------------

* A second sampler on its own supply sees six input levels in its first six
* tracks. Each top plate is forced 10 mV above its input, and the switch
* current late in the track gives the on-resistance.
VRP   rsrcp 0 PWL(0 0.65 300n 0.65 301n 0.75 800n 0.75 801n 0.85 1300n 0.85 1301n 0.95
+                 1800n 0.95 1801n 1.05 2300n 1.05 2301n 1.15)
VRN   rsrcn 0 PWL(0 1.15 300n 1.15 301n 1.05 800n 1.05 801n 0.95 1300n 0.95 1301n 0.85
+                 1800n 0.85 1801n 0.75 2300n 0.75 2301n 0.65)
RRP   rsrcp rinp 1k
RRN   rsrcn rinn 1k
VFP   rtopp rsrcp 10m
VFN   rtopn rsrcn 10m

XRON  rinp rinn rtopp rtopn trk cals pd vddr 0 sampler

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
save v(topp) v(topn) i(vdda) v(rinp) v(rinn) v(rtopp) v(rtopn) i(vfp) i(vfn)
tran 0.1n 33.12u 0 0.5n

* ---- Held samples ----------------------------------------------------------------

let diff = v(topp) - v(topn)
let held = vector(64)
let fails = 0
let k = 0
while k < 64
  let when = 20n + 93.75n + 100n + (k + 2) * 500n
  let value = -999
  meas tran value find diff at=$&when
  if value = -999
    let fails = fails + 1
  end
  let held[k] = value
  let k = k + 1
end
wrdata sampler_samples.txt held

* ---- On-resistance -----------------------------------------------------------------

let ron = vector(12)
let k = 0
while k < 6
  let when = 20n + 85n + k * 500n
  let cur = 0
  meas tran cur find i(vfp) at=$&when
  meas tran vtop find v(rtopp) at=$&when
  meas tran vin find v(rinp) at=$&when
  let ron[k] = (vtop - vin) / (-cur)
  let cur = 0
  meas tran cur find i(vfn) at=$&when
  meas tran vtop find v(rtopn) at=$&when
  meas tran vin find v(rinn) at=$&when
  let ron[k + 6] = (vtop - vin) / (-cur)
  let k = k + 1
end
echo on-resistance by level, positive then negative side
print ron
let track_ron_ohm = vecmax(ron)

* ---- Supply power over 64 conversions ----------------------------------------------

meas tran supply avg i(vdda) from=1u to=33u
let power_uw = -supply * supply_volts * 1e6

if fails > 0
  echo held sample measures failed: $&fails
end
print track_ron_ohm power_uw
.endc

.end
