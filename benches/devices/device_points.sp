Device operating points at the planned current densities
.include corner.inc

* input pair device, diode-connected at VDS = VGS
Iin 0 din {iin}
XMIN din din 0 0 sg13_lv_nmos w=10u l=0.5u ng=4

* tail device at the tail current
Itail 0 dt {iin}
Vtail dt dtx 0
XMT dtx gt 0 0 sg13_lv_nmos w=20u l=1u ng=4
Et gt 0 dt 0 1

* PMOS load device at the load current
Iload dp 0 {iin}
XMP dp dp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
Vdd vdd 0 {vdd}

.control
foreach cur 60e-6 90e-6 150e-6 240e-6
  alterparam iin = $cur
  reset
  op
  let vgs_in = v(din)
  let vt_in = @n.xmin.nsg13_lv_nmos[vth]
  let vdss_in = @n.xmin.nsg13_lv_nmos[vdss]
  let gmid_in = @n.xmin.nsg13_lv_nmos[gm]/@n.xmin.nsg13_lv_nmos[ids]
  let vgs_tail = v(dt)
  let vdss_tail = @n.xmt.nsg13_lv_nmos[vdss]
  let vsg_load = v(vdd) - v(dp)
  let vt_load = @n.xmp.nsg13_lv_pmos[vth]
  let vdss_load = @n.xmp.nsg13_lv_pmos[vdss]
  let gmid_load = @n.xmp.nsg13_lv_pmos[gm]/abs(@n.xmp.nsg13_lv_pmos[ids])
  echo "current_ua = $cur"
  print vgs_in vt_in vdss_in gmid_in vgs_tail vdss_tail vsg_load vt_load vdss_load gmid_load
end
.endc
.end
