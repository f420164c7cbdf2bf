* tia_ac: transimpedance, bandwidth and peaking at code 64
* ----------------------------------------------------------------------
* tia_ac.spice
* TIA small-signal response with the DAC at mid code
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

vdd      VDD  0 {vdd}
rclock   VDD  CLK  50

xdut VDD 0 INP INN IREF CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Differential test current
* ----------------------------------------------------------------------

* one ampere of I(INP) minus I(INN), split in antiphase
itestp   VDD  INP  dc 0 ac 0.5
itestn   VDD  INN  dc 0 ac 0.5 180

.control
set num_threads=1
set filetype=binary
save xdut.tiap xdut.tian OUTP OUTN
op
ac dec 40 100k 10g
write tia_ac.raw v(xdut.tiap) v(xdut.tian) v(outp) v(outn)

* headroom of DAC units, cascodes and tails over codes
set margin = 10
foreach value 0 32 64 96 127
  alterparam code = $value
  reset
  op
  foreach device xcore.xdac.xbit0.xunits xcore.xdac.xbit1.xunits xcore.xdac.xbit2.xunits xcore.xdac.xbit3.xunits xcore.xdac.xbit4.xunits xcore.xdac.xbit5.xunits xcore.xdac.xbit6.xunits xcore.xdac.xspare_unit xcore.xdac.xkeep_alive_p xcore.xdac.xkeep_alive_n xcore.xdac.xcascode_p xcore.xdac.xcascode_n xcore.xtia.xtail xlimiter.xfirsttail xlimiter.xsecondtail
    let headroom = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if headroom < $margin
      set margin = $&headroom
    end
  end
end
let margin_mv = $margin * 1000
echo "vds_margin_mv = $&margin_mv"
.endc
.end
