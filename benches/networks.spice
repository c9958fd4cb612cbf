* The envelope's networks into the comparator's inputs, for the comparator benches
* Values of the envelope that drives INP (ENV) and INN (AVG). Both start at the follower's
* output envr: its source resistance at 0.6 uA and its hold capacitor, then the ripple filter
* to ENV, or the average's resistor to AVG.
.subckt envnet src env
rfollow src envr 55k
xce envr 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xrr envr envm 0 sky130_fd_pr__res_high_po w=0.35 l=200
xcm envm 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrr2 envm env 0 sky130_fd_pr__res_high_po w=0.35 l=300
xcenv env 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends envnet

.subckt avgnet src avg
rfollow src envr 55k
xce envr 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xra envr avg 0 sky130_fd_pr__res_high_po w=0.35 l=1800
xca avg 0 sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
.ends avgnet
