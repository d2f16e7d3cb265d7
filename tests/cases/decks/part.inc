* part
.param phase={theta + 90}
R1 in out 1k
