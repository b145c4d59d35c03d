* heskim clock, enable and sequencer

* frame timing: EN at 0.3 us, so frame 0 starts on the third clock edge
.param t_enable=0.3u test_level=0
.param t_frame0=3u t_frame=16u

* clock, 1 MHz with 5 ns edges through 100 ohm
vclock CLKS 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclock CLKS CLK 100
cclock CLK 0 20f

* enable and test mode through 1 kOhm
venable ENS 0 pwl(0 0 {t_enable} 0 {t_enable+5n} {vddd})
renable ENS EN 1k
cenable EN 0 20f
vtest TESTS 0 {test_level}
rtest TESTS TEST 1k
ctest TEST 0 20f

* sequencer on Icarus
.include sequencer.inc
