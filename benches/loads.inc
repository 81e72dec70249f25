* ----------------------------------------------------------------------------
* loads.inc   Sensing cell and CDAC top-plate load of the benches
* ----------------------------------------------------------------------------

* sensing cell, with optional traces from each plate to its pin
* ngspice takes no zero resistance, so 1 mOhm stands for a cell without
* traces.
.subckt sense_cell tx ap an cplate1=64.4f cplate2=24.4f cpar=10p rtrace=0
rtx  tx   txc  {max(rtrace, 1m)}
c1   txc  apc  {cplate1}
c2   txc  anc  {cplate2}
cp1  apc  0    {cpar}
cp2  anc  0    {cpar}
rap  apc  ap   {max(rtrace, 1m)}
ran  anc  an   {max(rtrace, 1m)}
.ends sense_cell

* CDAC top plates behind an open sampling switch
.subckt topplates_open outp outn vdd
xsp  outp 0    topp 0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xspp outp vdd  topp vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsn  outn 0    topn 0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsnp outn vdd  topn vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ctp  topp 0    2.6p
ctn  topn 0    2.6p
.ends topplates_open
