Noocel offset bench: dC = 0 at CP = 10 pF
* ----------------------------------------------------------------------------
* offset.sp   One conversion at zero input
* ----------------------------------------------------------------------------

.param range_level = 0
.param c1val = 24.4f
.param c2val = 24.4f
.param cpval = 10p
.param cd_unit_w = 9.34
.param cd_unit_l = 9.34
.include channel.inc

.control
set xtrtol=7
tran 100n 260u
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tsample when v(xdut.sample)=$&vhalf fall=1
let theld = tsample - 20n
meas tran vop find v(xdut.outp) at=$&theld
meas tran von find v(xdut.outn) at=$&theld
meas tran tdone when v(done)=$&vhalf rise=1
let tread = tdone + 500n
let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&tread
  let code = code + weight * (level gt vhalf)
  let weight = weight / 2
end

* Held output as the CDAC sees it (OUTN - OUTP), and the code's distance
* from the ideal mid-scale transition.
let held_offset_mv = 1000 * (von - vop)
let offset_lsb = code - 127.5
print code
print held_offset_mv
print offset_lsb
.endc
.end
