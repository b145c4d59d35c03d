* heskim residual background

* frames 0 to 3 carry the background alone, frame 4 the calibration signal
.param calibration_frame=4 calibrated=1
.include residual.inc
