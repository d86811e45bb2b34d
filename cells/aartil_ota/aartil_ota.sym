v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* aartil_ota.sym  Bench symbol of the OTA
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 -60 -40 {}
L 4 -100 0 -60 0 {}
L 4 -100 40 -60 40 {}
L 4 60 0 100 0 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
L 4 -55 -40 -45 -40 {}
L 4 -50 -45 -50 -35 {}
L 4 -55 0 -45 0 {}
B 4 -60 -80 60 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -100 0 0 0.25 0.25 {}
T {inp} -95 -55 0 0 0.2 0.2 {}
T {inn} -95 -15 0 0 0.2 0.2 {}
T {ibias} -95 25 0 0 0.2 0.2 {}
T {out} 95 -15 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
