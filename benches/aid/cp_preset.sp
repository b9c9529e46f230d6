* Preset of the loop filter from power-on
* The supply ramps from 0 V with every node at zero. The preset buffer drives the filter for
* the first 56 reference cycles, then the filter is tied to vmid for the rest of the preset.

* supply and bias
Vsup vsup 0 pwl(0 0 20n {vdd})
Rsup vsup vdd 1
Cdec vdd 0 10p
Xb vdd 0 vdd vbn vbp vmid bias

* gate loads of the ring's range DAC and control pair on vbn and vmid
Nln vdd vbn 0 0 nmos_lvt l=40n nfin=160
Nlm vdd vmid tm 0 nmos_lvt l=40n nfin=4
Rlm tm 0 {10k*rscale}

* preset held, buffer drive for 224 ns, logic levels through 50 ohm
Vpreset presetsource 0 pwl(0 0 20n {vdd})
Rpreset presetsource preset 50
Cpreset preset 0 1f
Vpresetb presetbsource 0 0
Rpresetb presetbsource presetb 50
Cpresetb presetb 0 1f
Vdrive drivesource 0 pwl(0 0 20n {vdd} 224n {vdd} 224.03n 0)
Rdrive drivesource drive 50
Cdrive drive 0 1f

* pump idle, filter from 0 V
Xcp vdd 0 0 vdd 0 vdd vbn vdd 0 0 0 0 vdd preset presetb drive vmid cpout c2 cp
Xlpf 0 cpout c2 vctrl lpf

.tran 20p 1200n 0 50p uic
.control
set num_threads=1
run
let offset = v(vctrl) - v(vmid)
meas tran vmid_v find v(vmid) at=1190n
meas tran drive_offset find offset at=220n
meas tran search_offset find offset at=256n
meas tran early_offset find offset at=500n
meas tran final_offset find offset at=1190n
let drive_mv = drive_offset * 1e3
let search_mv = search_offset * 1e3
let early_mv = early_offset * 1e3
let final_mv = final_offset * 1e3
print vmid_v drive_mv search_mv early_mv final_mv
echo SIMULATION DONE
.endc
.end
