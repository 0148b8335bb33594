* supply_modes: analog supply current of the whole macro while idle and while off (review D13)
* The macro (netlist/shram_analog.spice) with its controls held by the bench through kit buffers on VCCD,
* as the controller leaves them: idle = EN high, the T/H tracking VIN, the ramp held in reset, no strobe
* (SCLK low), 10-bit range, trim 128; off = EN low, the rest as idle.  EN is high from the start (the
* bias settles within 20 us, row bias_startup), the idle current is averaged over 30..40 us; EN falls at
* 40 us and the off current is averaged over 60..80 us.  One strobe (SCLK high 20 ns at 5 us) lets the
* latch decide once, as the strobes of the last frame leave it: held in evaluation from the start
* without a strobe, ngspice keeps the StrongARM balanced and it draws about 59 uA more (a state that
* the devices' noise ends at once on silicon).  Figures: idda_idle_ua, idda_off_ua.
.include $ROOT/netlist/shram_cmp.spice
.include $ROOT/netlist/shram_analog.spice
.include $ROOT/build/kitcells.spice
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
* bench references through 50 Ohm, the input through 20 kOhm
vref vref_s 0 1.2
rref vref_s vref 50
vfs vfs_s 0 0.6
rfs vfs_s vfs 50
vz vz_s 0 0.1
rz vz_s vz 50
vin vin_s 0 0.35
rin vin_s vin 20k
* controls through kit buffers: EN falls at 40 us; SMP and RST high; SELFS, MODE8 low; SCLK low but
* for one strobe at 5 us; trim 128
ven_s en_s 0 pwl(0 {vccd} 40u {vccd} 40.0002u 0)
vhi_s hi_s 0 {vccd}
vlo_s lo_s 0 0
xb_en en_s 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xb_smp hi_s 0 0 vccd vccd smp sky130_fd_sc_hd__buf_2
xb_rst hi_s 0 0 vccd vccd rst sky130_fd_sc_hd__buf_2
xb_selfs lo_s 0 0 vccd vccd selfs sky130_fd_sc_hd__buf_2
xb_m8 lo_s 0 0 vccd vccd mode8 sky130_fd_sc_hd__buf_2
vsclk_s sclk_s 0 pwl(0 0 5u 0 5.0002u {vccd} 5.02u {vccd} 5.0202u 0)
xb_sclk sclk_s 0 0 vccd vccd sclk sky130_fd_sc_hd__buf_4
xb_t7 hi_s 0 0 vccd vccd trim7 sky130_fd_sc_hd__buf_2
xb_t6 lo_s 0 0 vccd vccd trim6 sky130_fd_sc_hd__buf_2
xb_t5 lo_s 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xb_t4 lo_s 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xb_t3 lo_s 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xb_t2 lo_s 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xb_t1 lo_s 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xb_t0 lo_s 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
* CMP's load: the controller's capture flip-flop
xffc sclk cmp vccd 0 0 vccd vccd ffc_q sky130_fd_sc_hd__dfrtn_1
xdut vdda 0 vin vfs vz vref sclk en smp selfs rst mode8
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp shram_analog
.control
set num_threads=1
save i(vdda) v(xdut.pg) v(vdda)
tran 20n 80u
meas tran i_idle avg i(vdda) from=30u to=40u
meas tran i_off avg i(vdda) from=60u to=80u
meas tran pg_off find v(xdut.pg) at=80u
let idle = -1e6 * i_idle
let off = -1e6 * i_off
echo "idda_idle_ua = $&idle"
echo "idda_off_ua = $&off"
* review D13: with EN low PG is pulled to VDDA (M0 and the legs off)
meas tran vd_off find v(vdda) at=80u
let pgd = 1000 * (vd_off - pg_off)
echo "pg_below_vdda_off_mv = $&pgd"
.endc
.end
