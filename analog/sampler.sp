* ==============================================================================
* sampler.sp : bootstrapped differential track-and-hold switch pair
* ==============================================================================

.subckt sampler VINP VINN TOPP TOPN TRK CALS PD VDDA VSSA

* ---- Control inputs ----------------------------------------------------------

XTRKN  trk_b    TRK      VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter, minimum load
XTRKP  trk_b    TRK      VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDN   pd_b     PD       VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter, minimum load
XPDP   pd_b     PD       VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCALN  cal_b    CALS     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ input inverter, minimum load
XCALP  cal_b    CALS     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTRKC  trk_b    VSSA     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, slows the rise of trk_b, which kicks track
XPDC   pd_b     VSSA     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, slows pd_b, so the boot plates move slowly at PD's edges
XCALC  cal_b    VSSA     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, slows cal_b, which kicks join at CALS edges

* internal power-down
XPDIN  pd_int   pd_b     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDIP  pd_int   pd_b     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPDIC  pd_int   VSSA     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, slows pd_int, which kicks the stack nodes

* track = TRK and not PD
XTRN1  track    trk_b    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight gates
XTRN2  track    pd_int   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTRP1  track_s  pd_int   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ series pair, doubled
XTRP2  track    trk_b    track_s VDDA sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XTRK   track_s  track    VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the stack node at VDDA, else PD kicks it 0.2 V above
XTRC   track    VSSA     sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 52 fF, absorbs the kicks of trk_b and of the gates track drives

* hold, also high in power-down
XHON   hold     track    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives the gate discharge
XHOP   hold     track    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* The well pull-down and the boot bottom plate wait until the switch gate has
* fallen. Pulling them earlier gives a signal-dependent turn-off and kicks the
* input through the still conducting bottom-plate switch.
XDLN   track_late hold   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gates set the delay
XDLP   track_late hold   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42
XDLC   track_late VSSA   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, sets the delay and absorbs the kick of hold (76 fF let track_late reach 52 mV below VSSA at ff)

* well pull-down, early release
XHLN1  hold_late track   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHLN2  hold_late track_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHLP1  hold_late_s track VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XHLP2  hold_late track_late hold_late_s VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XHLK   hold_late_s hold_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack node keeper

* The bottom plate is released late when tracking starts, once the bottom-plate
* switch has closed. Released with the well, it floated while the gate took its
* charge and fell 0.29 V below VSSA at ff.
XBHN   bottom_hold track_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBHP   bottom_hold track_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBHC   bottom_hold VSSA  sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, absorbs the bottom plate's kick through XBDP1 and XBDN1

* join = CALS and not PD
XJNN1  join     cal_b    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJNN2  join     pd_int   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJNP1  join_s   pd_int   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJNP2  join     cal_b    join_s VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJNK   join_s   join     VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack node keeper
XJNC   join     VSSA     sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, absorbs the kick of cal_b
XJBN   join_b   join     VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJBP   join_b   join     VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Bootstrapped switch, positive side --------------------------------------

XSWP   TOPP     gate_p   VINP  well_p sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron below 150 ohm at ss, cold, 1.62 V
XBOTP  boot_bot_p gate_p VINP  well_p sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ lifts the boot capacitor onto the input
XWFP   well_p   gate_p   VINP  well_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ well follows the input, carries only junction charge
XWDP   well_p   hold_late VSSA VSSA   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ faster than the bottom plate, so the well falls first
XCBP   boot_top_p boot_bot_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, ten times the gate node

* boot capacitor charge and power-down reset
XCHP   boot_top_p gate_p VDDA  nwell_p sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ brings the top plate to VDDA as the gate falls; at 1 um the drawn plates lagged the gate by 0.3 V
XBDP1  boot_bot_p bottom_hold bot_s_p VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ holds the plate near VSSA while the gate takes its charge
XBDP2  bot_s_p  pd_b     VSSA  VSSA   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBUP   boot_bot_p pd_b   VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, so the top plate never overshoots VDDA

* floating n-well of the boot pmos follows the higher of VDDA and the top plate
XNWP1  nwell_p  boot_top_p VDDA nwell_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWP2  nwell_p  VDDA  boot_top_p nwell_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWP3  nwell_p  boot_bot_p boot_top_p nwell_p sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ ties the well to the top plate while the capacitor is charged; at 1.5 um the gate rise put the well 43 mV over VDDA above the bottom plate; two fingers keep the row height, so the top-plate wiring stays clear of the input
XNWP4  nwell_p  gate_p   boot_top_p nwell_p sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ ties the well to the top plate while the switch is off, wide for the well's 30 fF of wiring and deep n-well

* gate drive
XGUP   gate_p   drive_p  boot_top_p nwell_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate rise under 1 ns
XDRP1  drive_p  gate_p   boot_bot_p well_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRP2  drive_p  track    boot_bot_p VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts the gate rise, long so the gate draws its charge slowly and the bottom plate stays near VSSA
XDRP3  drive_p  track    VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate discharge. The follower XGDP1 has its gate on the boot top plate, so the
* clamp node stays about one threshold under the switch gate as it falls and
* the cascode XGDP3 takes the drop. A single cascode with its gate on VDDA saw
* 1.82 V from drain to source at ss, cold. The clamp node rises to about 2.1 V
* while tracking, so the follower's p-well must sit in a deep n-well tied to
* nwell_p. The cascode's p-well is tied to casc_p, which is held at VDDA while
* tracking.
*
* The pull-down is split. XGDP2 alone sets the fall, slow enough for the boot
* top plate and n-well to come down to VDDA with the gate. XGDP5 joins once
* hold_late rises and holds the gate at VSSA while the plates fall at wake.
XGDP1  gate_p   boot_top_p clamp_p clamp_p sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ follower, small so the top plate kicks the gate little at wake
XGDP3  clamp_p  VDDA     casc_p casc_p sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode, takes the drop while the gate falls
XGDP4  gate_p   VDDA     clamp_p clamp_p sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the gate low while the top plate dips at wake
XGDP2  casc_p   hold     VSSA  VSSA   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um let the gate fall 0.3 V ahead of its n-well at ss
XGDP5  casc_p   hold_late VSSA VSSA   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGCP   casc_p   hold     VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The p-well junctions to the deep n-well (switch wells about 20 fF, follower
* and cascode islands about 7 fF) are left out. The kit's pw2dn diode stops the
* transient with a too-small timestep in sampler_sfdr, with all six junctions,
* without the cascode islands, and with the switch wells alone. The junctions
* stay reverse biased in every mode, and their leakage runs from VDDA or the
* boot n-well to VSSA without touching a top plate. The deep n-well to
* substrate junctions are left out too, because the kit's Magic extraction
* writes no such diode and LVS would find the schematic's one missing.

* ---- Bootstrapped switch, negative side --------------------------------------

XSWN   TOPN     gate_n   VINN  well_n sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron below 150 ohm at ss, cold, 1.62 V
XBOTN  boot_bot_n gate_n VINN  well_n sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ lifts the boot capacitor onto the input
XWFN   well_n   gate_n   VINN  well_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ well follows the input, carries only junction charge
XWDN   well_n   hold_late VSSA VSSA   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ faster than the bottom plate, so the well falls first
XCBN   boot_top_n boot_bot_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, ten times the gate node

* boot capacitor charge and power-down reset
XCHN   boot_top_n gate_n VDDA  nwell_n sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ brings the top plate to VDDA as the gate falls; at 1 um the drawn plates lagged the gate by 0.3 V
XBDN1  boot_bot_n bottom_hold bot_s_n VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ holds the plate near VSSA while the gate takes its charge
XBDN2  bot_s_n  pd_b     VSSA  VSSA   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XBUN   boot_bot_n pd_b   VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, so the top plate never overshoots VDDA

* floating n-well of the boot pmos follows the higher of VDDA and the top plate
XNWN1  nwell_n  boot_top_n VDDA nwell_n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWN2  nwell_n  VDDA  boot_top_n nwell_n sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNWN3  nwell_n  boot_bot_n boot_top_n nwell_n sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ ties the well to the top plate while the capacitor is charged; at 1.5 um the gate rise put the well 43 mV over VDDA above the bottom plate; two fingers keep the row height, so the top-plate wiring stays clear of the input
XNWN4  nwell_n  gate_n   boot_top_n nwell_n sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ ties the well to the top plate while the switch is off, wide for the well's 30 fF of wiring and deep n-well

* gate drive
XGUN   gate_n   drive_n  boot_top_n nwell_n sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate rise under 1 ns
XDRN1  drive_n  gate_n   boot_bot_n well_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRN2  drive_n  track    boot_bot_n VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts the gate rise, long so the gate draws its charge slowly and the bottom plate stays near VSSA
XDRN3  drive_n  track    VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate discharge, as on the positive side
XGDN1  gate_n   boot_top_n clamp_n clamp_n sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ follower, small so the top plate kicks the gate little at wake
XGDN3  clamp_n  VDDA     casc_n casc_n sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode, takes the drop while the gate falls
XGDN4  gate_n   VDDA     clamp_n clamp_n sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the gate low while the top plate dips at wake
XGDN2  casc_n   hold     VSSA  VSSA   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um let the gate fall 0.3 V ahead of its n-well at ss
XGDN5  casc_n   hold_late VSSA VSSA   sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGCN   casc_n   hold     VDDA  VDDA   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Calibration join --------------------------------------------------------

* Low-threshold devices: a regular pair was 257 kOhm at 0.9 V at ss, 1.62 V,
* -40 C, and 1.9 kOhm at tt, which left 2.4 % of a touch edge after the join.
* Off, the pair leaks about 10 pA at ff, 1.98 V, 85 C with 0.5 V across it.
XJOINN TOPP     join     TOPN  VSSA   sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ join under 700 ohm at 0.9 V, ss, cold
XJOINP TOPP     join_b   TOPN  VDDA   sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ shortest low-threshold PMOS

.ends sampler
