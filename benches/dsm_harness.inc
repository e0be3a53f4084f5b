* SUPPLY AND REFERENCES
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 0.5
VREFP refpsrc 0 {vrefp}
RREFP refpsrc refp 10
CREFP refp 0 1n
VREFN refnsrc 0 {vrefn}
RREFN refnsrc refn 10
CREFN refn 0 1n
VCM cmsrc 0 {vcm}
RCM cmsrc cm 10
CCM cm 0 1n
.include $ROOT/benches/ibias_mirror.inc
XIB ibias vdd ibias_mirror

* CLOCK AND CONTROLS
VCLK clksrc 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clksrc clk 50
RSHORT short 0 1k
RCHOP chop 0 1k
RPD pd 0 1k
RT5 trim5 vdd 1k
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

* MODULATOR
XDUT vdd 0 inp inn refp refn cm ibias clk short chop pd trim5 trim4 trim3 trim2 trim1 trim0 dout dsm
CDOUT dout 0 1p
