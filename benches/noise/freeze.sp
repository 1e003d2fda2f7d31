* Ring nodes held at one point of the cycle, with the stage-1 node current sensed

vforce1 force1 0 0
vsense1 force1 xvco.r1 0
hsense sense 0 vsense1 1
iinject 0 xvco.r1 dc 0 ac 1
vforce2 xvco.r2 0 0
vforce3 xvco.r3 0 0
vforce4 xvco.r4 0 0
vforce5 xvco.r5 0 0
