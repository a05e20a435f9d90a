* ==============================================================================
* refbuf.spice    top cell: SAR reference buffer
* ==============================================================================

.subckt refbuf VDD VSS VREF VREFP VREFN

xbias  VDD VSS ibp ibn ibr ibc bias
xref   VDD VSS VREF rp rn rmid tp tn ibr ibc refbuf_ref
xrep   VDD VSS tp tn rp rn rmid ibp pbo refbuf_replica
xout   VDD VSS tp tn VREFP VREFN VREFP VREFN mid ibp ibn pbo refbuf_out

* wire loads
cwtp   tp   VSS 20f
cwtn   tn   VSS 20f
cwmid  rmid VSS 20f
cwrp   rp   VSS 20f
cwrn   rn   VSS 20f
cwpbo  pbo  VSS 20f
cwibp  ibp  VSS 20f
cwibn  ibn  VSS 20f
cwibr  ibr  VSS 20f
cwibc  ibc  VSS 20f

.ends refbuf
