* ${cell} clocked by ${clock}, data ${data}, at ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17 noinit
.param vdd=${vdd}
.param rc=100p rd=100p rs=20p high=500p t1=50p tpre=1.5n tcap=3n tdc=0
.param da=0 db=0 dc=0 xc=0.5 xd=0.5 cl=${load}

* clock: a short storing pulse, then the capturing edge crossing at tcap
vclk clk 0 pwl(0 0 t1 0 {t1+rs} {vdd} {t1+rs+high} {vdd} {t1+2*rs+high} 0
+ {tcap-xc*rc} 0 {tcap+(1-xc)*rc} {vdd} 1 {vdd})

* data: stored level until tpre, captured level, then a last edge crossing at tcap - tdc
vd d 0 pwl(0 {da*vdd} tpre {da*vdd} {tpre+rs} {db*vdd}
+ {tcap-tdc-xd*rd} {db*vdd} {tcap-tdc+(1-xd)*rd} {dc*vdd} 1 {dc*vdd})

${supplies}
xdut ${ports} ${cell}
cload q 0 {cl}
.save v(clk) v(q) i(vd) i(vclk)${saves}
.end
