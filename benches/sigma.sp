* heskim residual sigma at 500 nA

.param background=500n
.include residual.inc
