* block simulations of the model bench, beside the front end in one deck (disconnected from it)
* the canceller alone, its txp, txm and rfp held by sources; it shares the front end's code pins
xblk vdd 0 btxp btxm brfp rsgn rb4 rb3 rb2 rb1 rb0 csgn cb4 cb3 cb2 cb1 cb0 canceller
vbtxp btxp 0 dc 0 ac 0
vbtxm btxm 0 dc 0 ac 0
vbrfp brfp 0 dc 0 ac 0

* balun, lnta and bias without the canceller, rfp driven with 1 V: y_in = -i(vyrfp), g_m = x
vyrfp yrfp 0 dc 0 ac 1
xybal yrfp 0 ysn1 ysn2 0 ysp1 ysp2 vdd balun
xylnta vdd 0 ysn1 ysn2 ysp1 ysp2 youtp youtm yvbn yvbp lnta
xybias vdd 0 yiref yvbn yvbp yibi yibq yvcm bias
iyref vdd yiref 20u
cylp youtp yloadp 10p
rylp yloadp 0 50 noisy=0
cylm youtm yloadm 10p
rylm yloadm 0 50 noisy=0

* antenna branch: 50 ohm and cs from rfp to the emf, driven from the rfp side
vyant yrfa 0 dc 0 ac 1
xycs yrfin yrfa cap_cmim w=48.5u l=48.5u
ryant yrfin 0 50 noisy=0

.nodeset v(xylnta.gn1)=0.6 v(xylnta.gn2)=0.6 v(xylnta.gp1)=0.55 v(xylnta.gp2)=0.55 v(youtp)=0.6 v(youtm)=0.6
.nodeset v(xylnta.vcmfb)=0.55 v(xylnta.sns)=0.45 v(xylnta.ref)=0.43 v(xylnta.tail)=0.85 v(xylnta.da)=0.35
.nodeset v(yvbn)=0.6 v(yvbp)=0.6 v(yvcm)=0.35 v(yiref)=0.48
