* Buffer supply current by cell
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include @NETLIST@

* Buffer with its supply and inputs, outputs unloaded
xdut vdd 0 vrefin vcmin refp refn refbuf
Vdd vdd 0 3.3
Vrefin vrefin_source 0 0.7
Rrefin vrefin_source vrefin 100
Vcmin vcmin 0 1.65

.control
set num_threads=1
op

* Read the current into the VDD pin of every cell
let idd_total = -i(vdd)
print idd_total
foreach cell @CELLS@
  let cell_current = i(v.xdut.vsupply_$cell)
  echo idd_$cell = $&cell_current
end
.endc
.end
