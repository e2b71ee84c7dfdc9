v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFLQNx1_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=CLK dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=D dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
T {VSS} -35 -27 0 0 0.15 0.15 {}
T {VDD} -35 -7 0 0 0.15 0.15 {}
T {CLK} -35 13 0 0 0.15 0.15 {}
T {D} -35 33 0 0 0.15 0.15 {}
T {QN} 15 -7 0 0 0.15 0.15 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {DFFLQNx1} -20 55 0 0 0.15 0.15 {}
