* first guesses of the LNTA's and bias's nodes: without them every reading's operating point falls
* back to gmin stepping (1.2 s against 0.2 s); the solution is the same
.nodeset v(xlnta.gn1)=0.6 v(xlnta.gn2)=0.6 v(xlnta.gp1)=0.55 v(xlnta.gp2)=0.55 v(outp)=0.6 v(outm)=0.6
.nodeset v(xlnta.vcmfb)=0.55 v(xlnta.sns)=0.45 v(xlnta.ref)=0.43 v(xlnta.tail)=0.85 v(xlnta.da)=0.35
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vcm)=0.35 v(iref)=0.48
