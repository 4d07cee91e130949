* vcm_ref: vref/2 for the n-side top plate
.subckt vcm_ref vref vcm vss

* divider, 10 uA from vref, so that vcm recovers from an input step in about half the
* conversions that 5 uA took; rhigh for area, the halves are identical so the ratio holds
Xtop vref vcm vss rhigh w=1u l=37u
Xbot vcm vss vss rhigh w=1u l=37u

* decoupling, about 20 pF so that one n-side sample moves vcm little (tau near 0.7 us with the 27 kOhm that the model bench measures)
Xcd1 vcm vss cap_cmim w=60u l=75u
Xcd2 vcm vss cap_cmim w=60u l=75u
Xcd3 vcm vss cap_cmim w=60u l=75u
.ends vcm_ref
