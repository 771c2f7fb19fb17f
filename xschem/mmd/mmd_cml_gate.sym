v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
L 7 130 -60 150 -60 {}
T {VDD} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=ap dir=in}
L 4 -150 -60 -130 -60 {}
T {ap} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=an dir=in}
L 4 -150 -40 -130 -40 {}
T {an} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=bp dir=in}
L 4 -150 -20 -130 -20 {}
T {bp} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=mp dir=in}
L 4 -150 0 -130 0 {}
T {mp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=mn dir=in}
L 4 -150 20 -130 20 {}
T {mn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vref dir=in}
L 4 -150 40 -130 40 {}
T {vref} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=nb dir=in}
L 4 -150 60 -130 60 {}
T {nb} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=op dir=out}
L 4 130 -20 150 -20 {}
T {op} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=on dir=out}
L 4 130 0 150 0 {}
T {on} 125 -4 0 1 0.2 0.2 {}
