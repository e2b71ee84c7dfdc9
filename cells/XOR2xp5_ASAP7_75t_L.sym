v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist XOR2xp5_ASAP7_75t_L"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 60 0 40 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
L 4 -60 -30 -40 -30 {}
T {A} -36 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
L 4 -60 -10 -40 -10 {}
T {B} -36 -15 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=Y dir=out}
L 4 40 -30 60 -30 {}
T {Y} 36 -35 0 1 0.15 0.15 {}
T {@name} -36 -56 0 0 0.2 0.2 {}
T {XOR2xp5} -36 44 0 0 0.15 0.15 {}
