* heskim residual background

.include residual.inc
