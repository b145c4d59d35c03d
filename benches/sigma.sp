* heskim residual sigma at 500 nA

* Frames 1 and 2 carry the background alone and frame 2 is read. Its gain is the one
* expected from the capacitors and the follower, read over a gain signal in frame 0,
* because across the 150 runs of the sigma row the calibrated gain of a fourth frame
* was within 2 % of it, and leaving that frame out saves a fifth of the row's CPU time.
.param background=500n calibration_frame=2 calibrated=0
.include residual.inc
