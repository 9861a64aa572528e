* Tank inductors of the benches, per side.
* Hand-written from the sizing notes for now; `henbit size driver` will generate this file.
* l_out: output tank from each drain to vdd, resonating the drain node at f0.
* l_in: gate tank from each gate to the centre tap inc, resonating the gate node at f0.
.param l_out=12.013n
.param l_in=6.098n
