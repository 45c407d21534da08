v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@clk @@rst_n @@en @@range @@bias_en @@rng_b @@boost @@ready @@chop rms_ctrl"
template="name=Xctrl"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
L 4 -100 -40 -80 -40 {}
T {clk} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rst_n dir=in}
L 4 -100 -20 -80 -20 {}
T {rst_n} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=range dir=in}
L 4 -100 20 -80 20 {}
T {range} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=bias_en dir=out}
L 4 80 -40 100 -40 {}
T {bias_en} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=rng_b dir=out}
L 4 80 -20 100 -20 {}
T {rng_b} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=boost dir=out}
L 4 80 0 100 0 {}
T {boost} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ready dir=out}
L 4 80 20 100 20 {}
T {ready} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=chop dir=out}
L 4 80 40 100 40 {}
T {chop} 75 34 0 1 0.2 0.2 {}
T {rms_ctrl (XSPICE gates)} -80 -98 0 0 0.25 0.25 {}
T {@name} -80 76 0 0 0.2 0.2 {}
