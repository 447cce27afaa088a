v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @age_q=0 @age_qb=0 @symname"
template="name=x1"
}
V {}
S {}
E {}
T {fp_cell symbol: it exists only to give the netlist of the leaf its two aging parameters.} -200 -130 0 0 0.2 0.2 {}
T {xschem 3.4.7 writes no template parameters on a top cell's .subckt line, but it writes every} -200 -110 0 0 0.2 0.2 {}
T {non-pin token of this format in order: so the .subckt line reads} -200 -90 0 0 0.2 0.2 {}
T {.subckt fp_cell BL BLB WL VDD VSS age_q=0 age_qb=0. The cell is instantiated from SPICE} -200 -70 0 0 0.2 0.2 {}
T {(fp_array, fp_replica), never from an xschem parent, where this format would pass no age.} -200 -50 0 0 0.2 0.2 {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {BL} -55 -45 0 0 0.15 0.15 {}
T {BLB} -55 -25 0 0 0.15 0.15 {}
T {WL} -55 -5 0 0 0.15 0.15 {}
T {VDD} -55 15 0 0 0.15 0.15 {}
T {VSS} -55 35 0 0 0.15 0.15 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
