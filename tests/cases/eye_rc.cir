PRBS7 photocurrent into an RC load, for the eye measurement
.include prbs7.inc
rload pd 0 5k
cload pd 0 0.2p
eout out 0 0 pd 1
.tran 20p 1040n
.end
