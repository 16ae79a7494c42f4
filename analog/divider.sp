*------------------------------------------------------------------------------
* divider.sp  rppd feedback divider, VFB = VOUT/2
*------------------------------------------------------------------------------
* Four 30 kOhm units a half (w 2 um, l 230 um, about 1840 um2 a half) for a
* 3-sigma ratio error near 0.07 %. Units are placed ABBAABBA with a dummy at
* each end; 240 kOhm in all draws 5 uA at 1.2 V.
.subckt divider vout vfb vss

* upper half, vout to vfb
xru0 vout nu1  vss rppd w=2u l=230u
xru1 nu1  nu2  vss rppd w=2u l=230u
xru2 nu2  nu3  vss rppd w=2u l=230u
xru3 nu3  vfb  vss rppd w=2u l=230u

* lower half, vfb to vss
xrl0 vfb  nl1  vss rppd w=2u l=230u
xrl1 nl1  nl2  vss rppd w=2u l=230u
xrl2 nl2  nl3  vss rppd w=2u l=230u
xrl3 nl3  vss  vss rppd w=2u l=230u

* end dummies
xrd0 vss vss vss rppd w=2u l=230u
xrd1 vss vss vss rppd w=2u l=230u

* wire load estimate, remove once drawn
xwfb vfb vss cparasitic c=50f
.ends divider
