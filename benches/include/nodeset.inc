*------------------------------------------------------------------------------
* nodeset.inc  starting guess for the idle comparator
*------------------------------------------------------------------------------
* Outside calibration the comparator's supply is pulled to VSS. Without
* this guess the operating point of the whole core did not converge at
* ss_2v7_m40C. A nodeset is only the first Newton guess.
.nodeset v(xcore.xcmp.vdd)=0 v(xcore.xcmp.an)=0 v(xcore.xcmp.ap)=0
+ v(xcore.xcmp.ptail)=0 v(xcore.xcmp.q)=0 v(xcore.xcmp.qb)=0 v(xcore.xcmp.qr)=0
+ v(xcore.xcmp.qbs)=0 v(xcore.xcmp.xn)=0 v(xcore.xcmp.xp)=0 v(xcore.xcmp.dn)=0
+ v(xcore.xcmp.dp)=0 v(xcore.xcmp.tail)=0 v(xcore.xcmp.clk)=0
+ v(xcore.xcmp.clkb)=0 v(xcore.xcmp.set)=0 v(xcore.xcmp.reset)=0
+ v(xcore.xcmp.mid)=0 v(xcore.xcmp.bias)=0
