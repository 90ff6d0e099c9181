genbq_seq leakage with the kit's older libs.tech/ngspice model set at ff
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.include seq_off.cir
.end
