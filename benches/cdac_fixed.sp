cdac fixed top-plate capacitance

* sampling switches open, top plates bled to mid-scale as in the hold
Vmid mid 0 {0.5 * vref}
Rvin mid vin 200
Rvcm mid vcm 50k
Vgate gate 0 0
Rgate_p gate gate_p 50
Rgate_n gate gate_n 50
Rgate_bottom gate gate_bottom 50
Rbleed_p top_p mid 10g
Rbleed_n top_n mid 10g

* every bottom of a side driven together
Vbottom_p bottom_p 0 dc 0 ac 1
Vbottom_n bottom_n 0 dc 0 ac 0
Rbp0 bottom_p bp0 1
Rbp1 bottom_p bp1 1
Rbp2 bottom_p bp2 1
Rbp3 bottom_p bp3 1
Rbp4 bottom_p bp4 1
Rbp5 bottom_p bp5 1
Rbp6 bottom_p bp6 1
Rbp7 bottom_p bp7 1
Rbp8 bottom_p bp8 1
Rbp9 bottom_p bp9 1
Rbp10 bottom_p bp10 1
Rbp11 bottom_p bp11 1
Rbp12 bottom_p bp12 1
Rbp13 bottom_p bp13 1
Rbp14 bottom_p bp14 1
Rbp15 bottom_p bp15 1
Rbp16 bottom_p bp16 1
Rbplift bottom_p bplift 1
Rbpbalance bottom_p bpbalance 1
Rbn0 bottom_n bn0 1
Rbn1 bottom_n bn1 1
Rbn2 bottom_n bn2 1
Rbn3 bottom_n bn3 1
Rbn4 bottom_n bn4 1
Rbn5 bottom_n bn5 1
Rbn6 bottom_n bn6 1
Rbn7 bottom_n bn7 1
Rbn8 bottom_n bn8 1
Rbn9 bottom_n bn9 1
Rbn10 bottom_n bn10 1
Rbn11 bottom_n bn11 1
Rbn12 bottom_n bn12 1
Rbn13 bottom_n bn13 1
Rbn14 bottom_n bn14 1
Rbn15 bottom_n bn15 1
Rbn16 bottom_n bn16 1
Rbnlift bottom_n bnlift 1

Xdut top_p top_n vin vcm gate_p gate_n gate_bottom bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bplift bpbalance bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bnlift 0 cdac

* with every bottom of a side at 1 V, top = C_bottoms / (C_bottoms + C_fixed); the units
* are the mean unit of that side, 512 lines and lift and the P balance units
.control
set num_threads=1
let balance_p = 2
ac lin 1 1meg 1meg
let top_p_fixed_units = (512 + balance_p) * (1 / real(v(top_p)) - 1)
echo top_p_fixed_units = $&top_p_fixed_units
alter @vbottom_p[acmag] = 0
alter @vbottom_n[acmag] = 1
ac lin 1 1meg 1meg
* the N balance unit is fixed on purpose
let top_n_total_units = 512 * (1 / real(v(top_n)) - 1)
let top_n_fixed_units = top_n_total_units - 1
echo top_n_total_units = $&top_n_total_units
echo top_n_fixed_units = $&top_n_fixed_units
.endc
.end
