* headroom_probe: probe copies against the devices that they follow
* ----------------------------------------------------------------------
* headroom_probe.spice
* Two biased nfets, their probe copies and the least margin
* ----------------------------------------------------------------------

.include models.spice
.include probe.spice

* unit at 0.3 V drain, cascode-sized device at 0.22 V across it
vgate_unit    gate_unit    0  0.75
vdrain_unit   drain_unit   0  0.30
vgate_wide    gate_wide    0  1.20
vdrain_wide   drain_wide   0  0.62
vsource_wide  source_wide  0  0.40
xunit   drain_unit  gate_unit  0            0  sky130_fd_pr__nfet_01v8 w=0.5 l=16
xwide   drain_wide  gate_wide  source_wide  0  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2

xprobe_unit  drain_unit  gate_unit  0            headroom_probe size_w=0.5 size_l=16
xprobe_wide  drain_wide  gate_wide  source_wide  headroom_probe size_w=4 size_l=0.5 size_nf=2

.control
set num_threads=1
op
foreach name unit wide
  let direct = @m.x{$name}.msky130_fd_pr__nfet_01v8[vds] - @m.x{$name}.msky130_fd_pr__nfet_01v8[vdsat]
  let probed = @m.xprobe_{$name}.xdevice.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_{$name}.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
  let probe_vds = @m.xprobe_{$name}.xdevice.msky130_fd_pr__nfet_01v8[vds]
  echo "direct_$name = $&direct"
  echo "probed_$name = $&probed"
  echo "vds_$name = $&probe_vds"
end

* least margin, in both orders of the list
foreach order forward backward
  if $order eq forward
    set names = ( unit wide )
  else
    set names = ( wide unit )
  end
  set margin = 10
  foreach name $names
    let headroom = @m.xprobe_{$name}.xdevice.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_{$name}.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
    if headroom < $margin
      set margin = $&headroom
    end
  end
  echo "least_$order = $margin"
end
.endc
.end
