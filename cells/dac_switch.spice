.subckt dac_switch vdd vss bus plate vrefp vrefn trkl set scale=1

* input leg
* low-vt pair because a standard one has 230 kOhm at 0.9 V and ss_cold. unit 16 kOhm there,
* 0.4 ns on one unit and 250 Ohm for the whole array in series with the bootstrap
xinputn bus input_gate_n plate vss sky130_fd_pr__nfet_01v8_lvt w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xinputp bus input_gate_p plate vdd sky130_fd_pr__pfet_01v8_lvt w={1.26*scale} l=0.35 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}

* reference legs
* unit 3 kOhm to vrefn and 18 kOhm to vrefp at ss_cold, low-vt on vrefp for the same reason
xlow plate low_gate vrefn vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xhigh plate high_gate_p vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={1.26*scale} l=0.35 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}

* input inverters
* logic at 0.42 / 1.0 for each unit of scale, 75 ps into 5 fF at ss_cold (delay table),
* so every group switches with the same delay
xtrkl_bp trkl_b trkl vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xtrkl_bn trkl_b trkl vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xset_bp set_b set vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xset_bn set_b set vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* input request
* the input leg closes only once both reference legs are off, seen on their gates
xinput_request_p1 input_request_1 trkl_b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xinput_request_p2 input_request_2 low_gate input_request_1 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xinput_request_p3 input_request high_sense input_request_2 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xinput_request_n1 input_request trkl_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xinput_request_n2 input_request low_gate vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xinput_request_n3 input_request high_sense vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* input leg drivers
* the nmos gate falls last, so it is the one the reference legs wait for
xinput_gate_pp input_gate_p input_request vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xinput_gate_pn input_gate_p input_request vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xinput_gate_np input_gate_n input_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xinput_gate_nn input_gate_n input_gate_p vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* reference block
* ref_block stays high while trkl is high or the input leg has not opened yet
xref_free_p1 ref_free_1 trkl vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xref_free_p2 ref_free input_gate_n ref_free_1 vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xref_free_n1 ref_free trkl vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xref_free_n2 ref_free input_gate_n vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xref_blockp ref_block ref_free vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xref_blockn ref_block ref_free vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* vrefn request
* each reference leg also waits for the other one to open, so set never shorts vrefp to vrefn
xlow_request_p1 low_request_1 set vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xlow_request_p2 low_request_2 ref_block low_request_1 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xlow_request_p3 low_request high_sense low_request_2 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xlow_request_n1 low_request set vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xlow_request_n2 low_request ref_block vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xlow_request_n3 low_request high_sense vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* vrefn drivers
xlow_request_bp low_request_b low_request vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xlow_request_bn low_request_b low_request vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xlow_gatep low_gate low_request_b vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xlow_gaten low_gate low_request_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* vrefp request
xhigh_request_p1 high_request_1 set_b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xhigh_request_p2 high_request_2 ref_block high_request_1 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xhigh_request_p3 high_request low_gate high_request_2 vdd sky130_fd_pr__pfet_01v8 w={1.26*scale} l=0.15 ad={0.3654*scale} as={0.3654*scale} pd={2.52*scale+0.58} ps={2.52*scale+0.58}
xhigh_request_n1 high_request set_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xhigh_request_n2 high_request ref_block vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xhigh_request_n3 high_request low_gate vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

* vrefp driver and sense
* high_sense follows the pmos gate, so it falls only after that gate has risen
xhigh_gatep high_gate_p high_request vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xhigh_gaten high_gate_p high_request vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}
xhigh_sensep high_sense high_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*scale+0.58} ps={2*scale+0.58}
xhigh_sensen high_sense high_gate_p vss vss sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={0.84*scale+0.58} ps={0.84*scale+0.58}

.ends
