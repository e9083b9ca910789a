* gadroop comparator offset testbench
* ============================================================================
* comp_offset.sp  Raw input offset of gadroop_comp by DC sweep
* ============================================================================
.param vdd=3.3 vddd=1.2

.include ../spice/gadroop_comp.spice

.param vinn = 0.6

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdda    vdda   0      {vdd}
Vddd    vddd   0      {vddd}
Ven     en_src 0      {vddd}
Ren     en_src en     1k
Vhalf   half   0      {vddd/2}

* ----------------------------------------------------------------------------
* Inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vsp     sp     0      {vinn}
Rsp     sp     inp    1k
Vsn     sn     0      {vinn}
Rsn     sn     inn    1k

* ----------------------------------------------------------------------------
* Tail reference, 5 uA sink
* ----------------------------------------------------------------------------
* The parallel resistance and capacitance stand for the bias block's hv NMOS
* cascode drain.
Iicomp  icomp  0      5u
Ricomp  icomp  0      50Meg
XWicomp icomp  0      cparasitic c=10f

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
XDUT    vdda vddd 0 inp inn icomp out en gadroop_comp

* synchroniser input, one standard-cell inverter and its wire
XLN     sync   out    0      0     sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
XLP     sync   out    vddd   vddd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XWout   out    0      cparasitic c=5f

* ----------------------------------------------------------------------------
* Sweep and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) v(vdda) v(vddd) v(xdut.m) v(xdut.x) v(xdut.y)
+ v(xdut.pb) v(xdut.pbf) v(xdut.tmid) v(xdut.pcf) v(xdut.tail) v(xdut.n1) v(xdut.n2)

dc Vsp 0.56 0.64 0.0001
meas dc trip_v find v(inp) when v(out)=v(half) cross=1
let offset_mv = 1000*(trip_v - v(inn)[0])

* largest gate-source voltage in each domain, from node voltages
let vgs_lv_max_v = 0
foreach vgs v(vddd)-v(xdut.m) v(vddd)-v(xdut.x) v(xdut.y) v(vddd)-v(xdut.y) v(out) v(vddd)-v(out)
  if vecmax($vgs) > vgs_lv_max_v
    let vgs_lv_max_v = vecmax($vgs)
  end
end

let vgs_hv_max_v = 0
foreach vgs v(vdda)-v(xdut.pb) v(vdda)-v(xdut.pbf) v(xdut.tmid)-v(xdut.pcf) v(xdut.tail)-v(inp) v(xdut.tail)-v(inn) v(xdut.n1) v(xdut.n2)
  if vecmax($vgs) > vgs_hv_max_v
    let vgs_hv_max_v = vecmax($vgs)
  end
end

print offset_mv vgs_lv_max_v vgs_hv_max_v
.endc

.end
