v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gm_pair.sym} 0 0 0 0 {name=XGM}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=gate_n}
