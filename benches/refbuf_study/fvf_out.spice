* ==============================================================================
* fvf_out.spice    level-shifted flipped followers on VREFP and VREFN
* ==============================================================================
* Each pin is the source of a sensing device, whose drain drives the output
* device's gate through a source follower. The follower shifts the level by
* about one gate voltage, which the sensing device needs as drain headroom.
* A resistor from the sensing drain to a replica of the shifted level sets
* the inner node's gain and pole, and carries no current while the replica
* matches. The current sources are ideal, for the study only. SGP and SGN
* are the sensing gates, which the outer loop would drive.

.subckt fvf_out VDD VSS SGP SGN VREFP VREFN

* ------------------------------------------------------------------------------
* VREFP: PMOS sense, PMOS shift, PMOS pull-up
* ------------------------------------------------------------------------------
* The follower's well is on its source, so its gain is near one. The pull-up
* runs at a high overdrive, because its gate voltage is part of the sensing
* device's headroom at ff_hot.
xsp     xp    SGP   VREFP VDD  sg13_hv_pmos  w=52u    l=0.4u   ng=4
xfp     VSS   xp    gp    gp   sg13_hv_pmos  w=20u    l=0.4u   ng=4
xop     VREFP gp    VDD   VDD  sg13_hv_pmos  w=24u    l=0.4u   ng=4

* replica of the shifted level, at the densities of xop and xfp
xrop    rgp   rgp   VDD   VDD  sg13_hv_pmos  w=3.1u   l=0.4u   ng=1
xrfp    rxp   rxp   rgp   rgp  sg13_hv_pmos  w=16u    l=0.4u   ng=1
xrxp    xp    rxp   VDD   rppd  w=1u  l=7.5u  b=0

i1p     xp    VSS   200u
i2p     VDD   gp    60u
irp     rxp   VSS   48u

* ------------------------------------------------------------------------------
* VREFN: NMOS sense, NMOS shift, NMOS pull-down
* ------------------------------------------------------------------------------
xsn     xn    SGN   VREFN VSS  sg13_hv_nmos  w=15u    l=0.45u  ng=2
xfn     VDD   xn    gn    VSS  sg13_hv_nmos  w=6u     l=0.45u  ng=1
xon     VREFN gn    VSS   VSS  sg13_hv_nmos  w=16u    l=0.45u  ng=4

xron    rgn   rgn   VSS   VSS  sg13_hv_nmos  w=1.3u   l=0.45u  ng=1
xrfn    rxn   rxn   rgn   VSS  sg13_hv_nmos  w=2.4u   l=0.45u  ng=1
xrxn    xn    rxn   VSS   rppd  w=1u  l=30u  b=0

i1n     VDD   xn    150u
i2n     gn    VSS   60u
irn     VDD   rxn   24u

* ------------------------------------------------------------------------------
* Loads of refbuf_out: span string and replica dummy
* ------------------------------------------------------------------------------
xrsp    VREFP mid   VSS   rppd  w=2u  l=21.5u  b=0
xrsn    mid   VREFN VSS   rppd  w=2u  l=21.5u  b=0
xrdp    VREFP VSS   VSS   rppd  w=1u  l=314u  b=0

.ends fvf_out

* ------------------------------------------------------------------------------
* Sensing gates from the targets, study only
* ------------------------------------------------------------------------------
* A quarter-size diode of each sensing device, at its current and with its
* body, sets the gate one gate voltage from the target, so each pin sits near
* its target at every corner. Ideal buffers stand in for the outer loop.
.subckt fvf_gates VDD VSS TP TN SGP SGN
xdp     dgp   dgp   TP    VDD  sg13_hv_pmos  w=13u    l=0.4u   ng=1
idp     dgp   VSS   50u
esgp    SGP   VSS   dgp   VSS  1
xdn     dgn   dgn   TN    VSS  sg13_hv_nmos  w=3.75u  l=0.45u  ng=1
idn     VDD   dgn   37.5u
esgn    SGN   VSS   dgn   VSS  1
.ends fvf_gates
