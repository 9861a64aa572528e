* Tank inductors of the benches, per side.
* Hand-written from the sizing notes for now; `henbit size driver` will generate this file.
* l_out: output tank from each drain to vdd, resonating the drain node at f0.
* l_in: input tank standing for the predriver's, resonating the gate node at f0.
.param l_out=14.3n
.param l_in=5.42n
