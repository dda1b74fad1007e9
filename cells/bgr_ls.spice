.subckt bgr_ls vdda vccd vss in out outb

* INPUT INVERTER
Xinp inb in vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, cuts hot leakage
Xinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* PULL-DOWN PAIR
Xpdq qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the keeper at vccd 1.62
Xpdqb q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the keeper at vccd 1.62

* CROSS-COUPLED KEEPERS
Xkq q qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak against the pull-downs
Xkqb qb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak against the pull-downs
Xrq q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears q once qb is high

* VCCD-ABSENT RESET
* With vccd gone both pull-downs are off, so this stack lifts qb and the latch falls to out low.
* The diode takes about half of vdda - vccd, which keeps the stack in weak inversion
* while in is high, so it adds little to the idle current.
Xrd leak leak vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode, halves the gate drive
Xrs qb in leak vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, nearly off while in is high
Xrc qb vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ qb follows a vdda ramp

* OUTPUT INVERTERS
Xonp out qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
Xonn out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates
Xobp outb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
Xobn outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates

* WIRE LOADS
Cinb inb vss 2f
Cq q vss 2f
Cqb qb vss 2f
Cleak leak vss 2f

.ends bgr_ls
