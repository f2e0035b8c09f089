.subckt fratick VDD VSS VREF OUT

xcore VDD VSS ichg pb nb core
xosc VDD VSS ichg VREF pb nb q oscillator
xbuf VDD VSS q OUT buffer

.ends fratick
