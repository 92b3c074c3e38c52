* ==============================================================================
* tcc_latch.sp : TCC latch stage, held decision and stage stop
* ==============================================================================

.subckt tcc_latch X Y CMP CMPB RUN VDDA VSSA

* ---- Inputs from X and Y -------------------------------------------------------
* The reset devices hold outx and outy low until X or Y falls to about 0.55 V at
* tt, so the latch fires late in the stage's swing. They are wide and the input
* PMOS weak, which keeps the trip point low. Their larger drains also lower the
* outputs' reset kT/C.
XMRX outx X VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/0.15 um fired earlier and left the gain at 6.09 at tt
XMRY outy Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIX topx X VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while X is high, so no clock and no reset current
XMIY topy Y VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Regenerative pair -------------------------------------------------------
* The outputs rise from 0 V while the NMOS pair, at ss, 1.62 V and -40 C, is still
* off, so the PMOS pair regenerates alone at first. Both pairs are kept at minimum
* length for speed. The offset they add is divided by the stage gain.
XMNX outx outy VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.5 um added 0.4 ns at ss
XMNY outy outx VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPX outx outy topx VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 um added 2.9 ns at ss
XMPY outy outx topy VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Output buffers ----------------------------------------------------------
* Equal inverters give outx and outy the same load whatever the held decision.
XMBXP setx outx VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBXN setx outx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBYP sety outy VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBYN sety outy VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- Hold latch --------------------------------------------------------------
* NAND set-reset pair: a buffer that falls sets its side, both high hold.
XMH1PA CMP setx VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH1PB CMP CMPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH1NA CMP setx stack1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH1NB stack1 CMPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH2PA CMPB sety VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH2PB CMPB CMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH2NA CMPB sety stack2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMH2NB stack2 CMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Stage stop --------------------------------------------------------------
* RUN = NOR(outx, outy) turns the stage's tail off as soon as either output leaves
* reset. X and Y still fall from about 0.56 V at firing to 0.29 V at tt (tcc_noise),
* because the tail current decays as the stop device turns off. Two PMOS stacks in
* swapped order load outx and outy alike.
XMDPA stacka outx VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDPB RUN outy stacka VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDPC stackb outy VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDPD RUN outx stackb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDNA RUN outx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low switching point, so the stop comes early
XMDNB RUN outy VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends tcc_latch
