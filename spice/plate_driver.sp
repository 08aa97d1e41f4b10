* Three-level bottom-plate driver

.subckt plate_driver plate up dn vrefp vcm vrefn vdd vss size=1
.param wref_p={1.5*size} wref_n={0.5*size} wcm_n={2*size} wcm_p={4*size}

* Invert dn
XIN dnb dn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 6 um of gate, and its delay keeps the reference gates apart when up and dn swap
XIP dnb dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* Detect a reference request
* Form up XOR dn at full swing before it reaches cmn. Single pass devices from up and dn onto cmn would lift cmn while the vrefn switch is still on when the input goes from 01 to 11.
XRP1 request dn up vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes up high in state 10, loads only the gate of XCD
XRP2 request up dn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ passes dn high in state 01
XRN1 request dnb up vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the request in state 00
XRN2 request up dnb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the request in state 11

* Drive the Vcm nfet gate
* Charge cmn only from gp, through a pfet gated by gn. The Vcm nfet then turns on only after the vrefp gate is high and the vrefn gate is low.
XCD cmn request vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes the 32 um Vcm nfet gate, and behind it the vrefp gate, low within about 0.2 ns of the input edge at size 16, ss_cold
XCL cmn gn gp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak enough for XCD to win at every request, turns the Vcm nfet on about 3.7 ns after a release at size 16, ss_cold

* Drive the Vcm pfet gate
XCPP cmp cmn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises the 64 um Vcm pfet gate and, through XGN1 and XGN2, the vrefn gate
XCPN cmp cmn gn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum and returned to gn, the Vcm pfet turns on last and only once the vrefn gate is low

* Drive the vrefp switch gate (gp low selects vrefp)
* The pull-down returns to cmn, and gp can never fall below the Vcm nfet gate.
XGP1 gp up vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the 24 um vrefp switch within 0.2 ns at size 16, ss_cold
XGP2 gp dnb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XGP1, holds gp high in state 11
XGP3 gp up gp_stack1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series at 2 um each, the vrefp gate passes 0.8 V 0.45 ns after the input edge at size 16, ss_cold
XGP4 gp_stack1 dnb gp_stack2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XGP3, its inverter delay holds vrefp off until vrefn is off when up and dn swap
XGP5 gp_stack2 cmp cmn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XGP3, waits for the Vcm pfet gate to rise

* Drive the vrefn switch gate (gn high selects vrefn)
XGN1 gn_stack up cmp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sourced from cmp, gn cannot rise before the Vcm pfet is off
XGN2 gn dnb gn_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series at 2 um each, behind XCPP
XGN3 gn up vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the 8 um vrefn switch within 0.1 ns at size 16, ss_cold
XGN4 gn dnb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XGN3, for the return from 01 to 00

* Plate switches
XSP plate gp vrefp vdd sky130_fd_pr__pfet_01v8 W={wref_p} L=0.15 ad={wref_p*0.29} as={wref_p*0.29} pd={2*(wref_p+0.29)} ps={2*(wref_p+0.29)} $ 1.5 um a unit, 3.7 kohm at 1.5 V at ss_cold, small beside the Vcm gates
XSN plate gn vrefn vss sky130_fd_pr__nfet_01v8 W={wref_n} L=0.15 ad={wref_n*0.29} as={wref_n*0.29} pd={2*(wref_n+0.29)} ps={2*(wref_n+0.29)} $ 0.5 um a unit, 3.3 kohm at 0.3 V at ss_cold, matched to the vrefp switch
XSCN plate cmn vcm vss sky130_fd_pr__nfet_01v8_lvt W={wcm_n} L=0.15 ad={wcm_n*0.29} as={wcm_n*0.29} pd={2*(wcm_n+0.29)} ps={2*(wcm_n+0.29)} $ 2 um a unit, half the pfet, so its channel charge no longer swamps the pfet's at turn-off
XSCP plate cmp vcm vdd sky130_fd_pr__pfet_01v8 W={wcm_p} L=0.15 ad={wcm_p*0.29} as={wcm_p*0.29} pd={2*(wcm_p+0.29)} ps={2*(wcm_p+0.29)} $ 4 um a unit, the MSB pair's loop with the Vcm gates stays near 5.5 kohm at ss_cold
.ends plate_driver
