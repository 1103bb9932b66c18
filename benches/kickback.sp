lace kickback at the ladder taps
.param period=10n
.include include/fixture.inc

* full-scale steps both ways, moved while the track-and-hold tracks
vinp inp_source 0 pwl(0 0.95 40.2n 0.95 40.3n 1.45 70.2n 1.45 70.3n 0.95)
vinn inn_source 0 pwl(0 1.45 40.2n 1.45 40.3n 0.95 70.2n 0.95 70.3n 1.45)

.save v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8)
+ v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16)
.tran 0.1n 105n 0 0.2n
.control
run
wrdata taps.txt v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8)
+ v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16)
.endc
