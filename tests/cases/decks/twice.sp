* two lines define amp
.param amp=1.0
.param amp=2.0 fin=100k
