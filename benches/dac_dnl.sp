Sugtar cdac testbench: weight of every half on transistors
* ==============================================================================
* dac_dnl.sp : weight of every DAC half, both sides
* ==============================================================================
.include ../analog/cdac.sp
.include ../analog/sampler.sp
.param vdd=1.8 vref=1.0 vcm=0.9

* ---- Supplies and reference ----------------------------------------------------
VDDA   vdda     0  {vdd}
VREFIN vref_src 0  {vref}
RREF   vref_src vref  20
VCM    vcm_src  0  {vcm}

* ---- Sampler and comparator load ---------------------------------------------------
* The sampler tracks vcm once and then holds for the whole run.
VTRK  trk_src  0  PWL(0 0 1n 0 1.2n {vdd} 93.75n {vdd} 93.95n 0)
RTRK  trk_src  trk   200
VCAL  cal_src  0  0
RCAL  cal_src  cals  200
VPD   pd_src   0  0
RPD   pd_src   pd    200
RINP  vcm_src  inp   1k
RINN  vcm_src  inn   1k
XSAMP inp inn topp topn trk cals pd vdda 0 sampler
XMCP  0 topp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58
XMCN  0 topn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=6 ad=1.74 as=1.74 pd=14.58 ps=14.58

* ---- Controls ---------------------------------------------------------------------
* Each control is raised alone for 30 ns in its own 60 ns slot, DUP then DDN,
* from bit 8 down to bit 0.
VDUP8   dup8_src 0 PWL(0 0 120n 0 120.2n {vdd} 150n {vdd} 150.2n 0)
VDDN8   ddn8_src 0 PWL(0 0 180n 0 180.2n {vdd} 210n {vdd} 210.2n 0)
VDUP7   dup7_src 0 PWL(0 0 240n 0 240.2n {vdd} 270n {vdd} 270.2n 0)
VDDN7   ddn7_src 0 PWL(0 0 300n 0 300.2n {vdd} 330n {vdd} 330.2n 0)
VDUP6   dup6_src 0 PWL(0 0 360n 0 360.2n {vdd} 390n {vdd} 390.2n 0)
VDDN6   ddn6_src 0 PWL(0 0 420n 0 420.2n {vdd} 450n {vdd} 450.2n 0)
VDUP5   dup5_src 0 PWL(0 0 480n 0 480.2n {vdd} 510n {vdd} 510.2n 0)
VDDN5   ddn5_src 0 PWL(0 0 540n 0 540.2n {vdd} 570n {vdd} 570.2n 0)
VDUP4   dup4_src 0 PWL(0 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0)
VDDN4   ddn4_src 0 PWL(0 0 660n 0 660.2n {vdd} 690n {vdd} 690.2n 0)
VDUP3   dup3_src 0 PWL(0 0 720n 0 720.2n {vdd} 750n {vdd} 750.2n 0)
VDDN3   ddn3_src 0 PWL(0 0 780n 0 780.2n {vdd} 810n {vdd} 810.2n 0)
VDUP2   dup2_src 0 PWL(0 0 840n 0 840.2n {vdd} 870n {vdd} 870.2n 0)
VDDN2   ddn2_src 0 PWL(0 0 900n 0 900.2n {vdd} 930n {vdd} 930.2n 0)
VDUP1   dup1_src 0 PWL(0 0 960n 0 960.2n {vdd} 990n {vdd} 990.2n 0)
VDDN1   ddn1_src 0 PWL(0 0 1020n 0 1020.2n {vdd} 1050n {vdd} 1050.2n 0)
VDUP0   dup0_src 0 PWL(0 0 1080n 0 1080.2n {vdd} 1110n {vdd} 1110.2n 0)
VDDN0   ddn0_src 0 PWL(0 0 1140n 0 1140.2n {vdd} 1170n {vdd} 1170.2n 0)

RDUP8     dup8_src dup8 200
RDDN8     ddn8_src ddn8 200
RDUP7     dup7_src dup7 200
RDDN7     ddn7_src ddn7 200
RDUP6     dup6_src dup6 200
RDDN6     ddn6_src ddn6 200
RDUP5     dup5_src dup5 200
RDDN5     ddn5_src ddn5 200
RDUP4     dup4_src dup4 200
RDDN4     ddn4_src ddn4 200
RDUP3     dup3_src dup3 200
RDDN3     ddn3_src ddn3 200
RDUP2     dup2_src dup2 200
RDDN2     ddn2_src ddn2 200
RDUP1     dup1_src dup1 200
RDDN1     ddn1_src ddn1 200
RDUP0     dup0_src dup0 200
RDDN0     ddn0_src ddn0 200

* ---- Device under test -------------------------------------------------------------
XDAC topp topn dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+    ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 vref vdda 0 cdac

* One unit moves its top plate by about 0.5 mV and its mismatch by a few uV, so
* the tolerances are tighter than in the other benches (0.001 LSB of DNL
* without mismatch).
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14
.save v(topp) v(topn) v(vref_src)

.control
set num_threads=1
tran 0.2n 1220n

let fails = 0
let vref_bench = -999
meas tran vref_bench avg v(vref_src) from=100n to=110n
if vref_bench = -999
  let fails = fails + 1
end
let lsb_single = vref_bench / 2048

* ---- Half weights ------------------------------------------------------------------
* A half's weight is its top plate's step over VREF/2048, so an ideal half of a
* 128 LSB bit reads 128. The step is read 28 ns after the rise, against the mean of
* the plate 2 ns before the rise and 28 ns after the fall.
let weights = vector(36)
let index = 0
let slot = 0
while slot lt 18
  let rise = 120e-9 + slot * 60e-9
  let before = rise - 2e-9
  let high = rise + 28e-9
  let after = rise + 58e-9
  let p0 = -999
  let p1 = -999
  let p2 = -999
  let n0 = -999
  let n1 = -999
  let n2 = -999
  meas tran p0 find v(topp) at=$&before
  meas tran p1 find v(topp) at=$&high
  meas tran p2 find v(topp) at=$&after
  meas tran n0 find v(topn) at=$&before
  meas tran n1 find v(topn) at=$&high
  meas tran n2 find v(topn) at=$&after
  if p0 = -999 or p1 = -999 or p2 = -999 or n0 = -999 or n1 = -999 or n2 = -999
    let fails = fails + 1
  end
  let weights[index] = abs(p1 - 0.5 * (p0 + p2)) / lsb_single
  let weights[index + 1] = abs(n1 - 0.5 * (n0 + n2)) / lsb_single
  let index = index + 2
  let slot = slot + 1
end
if fails > 0
  echo measures failed: $&fails
  quit 1
end

* ---- Weight file and figures -------------------------------------------------------
* Order of the file: for bits 8 to 0, DUP (pb, na) then DDN (pa, nb).
set transient_plot = $curplot
setplot new
let weights = {$transient_plot}.weights
wrdata dac_weights.txt weights
let w_pb8 = weights[0]
let w_na8 = weights[1]
let w_pa8 = weights[2]
let w_nb8 = weights[3]
let w_pb7 = weights[4]
let w_na7 = weights[5]
let w_pa7 = weights[6]
let w_nb7 = weights[7]
let w_pb6 = weights[8]
let w_na6 = weights[9]
let w_pa6 = weights[10]
let w_nb6 = weights[11]
let w_pb5 = weights[12]
let w_na5 = weights[13]
let w_pa5 = weights[14]
let w_nb5 = weights[15]
let w_pb4 = weights[16]
let w_na4 = weights[17]
let w_pa4 = weights[18]
let w_nb4 = weights[19]
let w_pb3 = weights[20]
let w_na3 = weights[21]
let w_pa3 = weights[22]
let w_nb3 = weights[23]
let w_pb2 = weights[24]
let w_na2 = weights[25]
let w_pa2 = weights[26]
let w_nb2 = weights[27]
let w_pb1 = weights[28]
let w_na1 = weights[29]
let w_pa1 = weights[30]
let w_nb1 = weights[31]
let w_pb0 = weights[32]
let w_na0 = weights[33]
let w_pa0 = weights[34]
let w_nb0 = weights[35]
print w_pb8 w_na8 w_pa8 w_nb8 w_pb7 w_na7 w_pa7 w_nb7 w_pb6 w_na6 w_pa6 w_nb6 w_pb5 w_na5 w_pa5 w_nb5 w_pb4 w_na4
print w_pa4 w_nb4 w_pb3 w_na3 w_pa3 w_nb3 w_pb2 w_na2 w_pa2 w_nb2 w_pb1 w_na1 w_pa1 w_nb1 w_pb0 w_na0 w_pa0 w_nb0
.endc
.end
