* deliberately broken deck: names a device subcircuit that does not exist
vg g 0 0.8
vd d 0 0.05
xm0 d g 0 0 nfet_nokit w=1 l=1
.control
dc vg 0.8 1.2 0.4
wrdata exit.txt i(vd)
.endc
.end
