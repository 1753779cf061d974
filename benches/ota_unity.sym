v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=INP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=INN dir=out}
T {@symname} -40 -50 0 0 0.25 0.25 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
T {OUTP} -75 -27 0 0 0.2 0.2 {}
T {OUTN} -75 13 0 0 0.2 0.2 {}
T {INP} 75 -27 0 1 0.2 0.2 {}
T {INN} 75 13 0 1 0.2 0.2 {}
