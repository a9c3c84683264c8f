* lulfilt controller output driver

.subckt lulfilt_drive in out outb vdd vss

* Each stage swings about 0.5 pF of switch gates and wiring. L = 1 um keeps the
* off current of the 36 always-on stages near a picoamp each at 70 C and slows
* the edges to tens of nanoseconds, which spreads the switches' charge.

* Invert the controller's output into outb
xnb outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width and L = 1 um
xpb outb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the nfet, about 55 ns rise against 35 ns fall at ss, 0 C, 1.62 V

* Invert again into out
xn out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnb
xp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xpb

.ends lulfilt_drive
