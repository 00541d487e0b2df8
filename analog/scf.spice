.include ota.spice
.include filter.spice

.subckt scf VDD VSS VO OUT VCM VCMF IB P1 P1B P2 P2B PD HOLD READY
* buffer inputs held at the filtered reference
xota VDD VSS VCMF g ob IB PD ota
xnet VDD VSS VO OUT VCM g ob P1 P1B P2 P2B PD HOLD READY filter
cw_g g VSS 6f
cw_ob ob VSS 8f
.ends scf
