* REFERENCE
* 50 uA sunk by an nfet mirror, as the SoC bias generator does
iset vdd iset_d 50u
xref_diode iset_d iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE AND POWER-DOWN PINS
* levels from parameters gb0..gb3, ab0..ab2 and pdb, driven through 1 kohm; mid-scale
* codes and powered up by default
.param gb0=0 gb1=0 gb2=0 gb3=1 ab0=0 ab1=0 ab2=1 pdb=0
vgb0 gd0 0 {vdd*gb0}
vgb1 gd1 0 {vdd*gb1}
vgb2 gd2 0 {vdd*gb2}
vgb3 gd3 0 {vdd*gb3}
rgb0 gd0 g0 1k
rgb1 gd1 g1 1k
rgb2 gd2 g2 1k
rgb3 gd3 g3 1k
vab0 ad0 0 {vdd*ab0}
vab1 ad1 0 {vdd*ab1}
vab2 ad2 0 {vdd*ab2}
rab0 ad0 a0 1k
rab1 ad1 a1 1k
rab2 ad2 a2 1k
vpdb pdd 0 {vdd*pdb}
rpdb pdd pd 1k
