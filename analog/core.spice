.include ota.spice
.include feedback.spice

.subckt core VDD VSS IN VO VCM VCMF IB P1 P1B P2 P2B RANGE PD HOLD
xota VDD VSS VCMF IN VO IB PD ota
xnet VDD VSS IN VO VCM P1 P1B P2 P2B RANGE PD HOLD feedback
.ends core
