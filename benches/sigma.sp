* heskim residual sigma at 500 nA

* Frames 1 and 2 carry the background alone and frame 2 is read. Its gain is the one
* expected from the capacitors and the follower, read over a 200 nA gain signal in
* frame 0. The residual bench reads the same expected gain over its calibration frame,
* and it is within 1.1 % of the calibrated gain there, so a calibration frame, a fifth
* of the row's CPU time, is left out.
.param background=500n calibration_frame=2 calibrated=0
.include residual.inc
