** large bench lines with the bias .param missing
x1 inp out out ibias vdd GND aartil_ota
Vdd vdd GND DC {vdd}
Vinp inp GND DC {vcm} PULSE({vlo} {vhi} 10n 1n 1n 1999n 8000n)
Ibias vdd ibias {ibias}
Cload out GND {cload} m=1
.end
