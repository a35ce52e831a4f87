muldiv bandwidth of I4 against a small signal on I1

Vdd vdd 0 {vdd}
Ii1 i1 0 dc 10u ac 1
Ii2 i2 0 10u
Ii3 i3 0 10u
Ibias ibias 0 5u
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

* Shunt every node with 1 Tohm here, over the 10 Tohm of the configuration, because the operating
* point at IBIAS = 6 uA and I1 = I2 = 1 uA failed at slow_devices_fast_passives with 10 Tohm.
.option rshunt=1e12

.control
set num_threads=1
set filetype=ascii
set appendwrite
set wr_singlescale
set wr_vecnames

let bw_mhz = 1e6
let bw_low_mhz = 1e6
let peak_db = -100
foreach ibias 4u 5u 6u
  alter Ibias dc = $ibias
  foreach level 10u 1u
    alter Ii1 dc = $level
    alter Ii2 dc = $level

    * the pin voltages of the operating point
    op
    write pins.raw v(i1) v(i2) v(i3)

    ac dec 40 1k 1g
    let response = db(abs(i(vout))/abs(i(vout)[0]))
    let phase_deg = 180/pi*cph(i(vout)/i(vout)[0])
    wrdata response.txt response phase_deg
    meas ac f3 when response = -3.0103 fall = 1
    meas ac top max response
    let f3_mhz = f3/1e6
    echo "point ibias=$ibias i1=$level i2=$level i3=10u bw_mhz=$&f3_mhz peak_db=$&top"
    if $level eq 10u
      let bw_mhz = (f3_mhz lt bw_mhz) ? f3_mhz : bw_mhz
    else
      let bw_low_mhz = (f3_mhz lt bw_low_mhz) ? f3_mhz : bw_low_mhz
    end
    let peak_db = (top gt peak_db) ? top : peak_db
  end
end

print bw_mhz
print bw_low_mhz
print peak_db
.endc

.end
