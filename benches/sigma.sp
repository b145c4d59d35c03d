* heskim residual sigma at 500 nA

* Frame 3 carries the calibration signal, so frame 2 alone is read. Its gain is
* checked against the capacitors and the follower, and no second plain frame is
* simulated, which saves a fifth of the 150 mismatch runs.
.param background=500n calibration_frame=3
.include residual.inc
