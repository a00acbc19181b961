* orcette gm/ID tables: nfet_01v8, nfet_01v8_lvt and pfet_01v8 against VGS
*----------------------------------------------------------------
* gmid.sp   gm/ID sweep of the kit devices
*----------------------------------------------------------------
* The corner comes from corner.spice in the run folder (.lib and .temp),
* written by the Makefile, so one deck serves the four corners. The run
* folder also holds the kit's .spiceinit (ngbehavior=hsa), without which
* ngspice reads W and nf otherwise and VGS moves by about 15 mV.
.include corner.spice

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param lx  = 0.15
.param wx  = 10
.param nfx = 2
.param adx = {floor((nfx+1)/2)*wx/nfx*0.29}
.param asx = {floor((nfx+2)/2)*wx/nfx*0.29}
.param pdx = {2*floor((nfx+1)/2)*(wx/nfx+0.29)}
.param psx = {2*floor((nfx+2)/2)*(wx/nfx+0.29)}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
vg   g    0  0
vdd  vdd  0  1.8
eg   gp   vdd  g 0  -1
vdn  dn   0  1.8
vdp  dp   0  0

*----------------------------------------------------------------
* Devices, VDS = VGS and VDS = 1.8 V
*----------------------------------------------------------------
xnfet_01v8_diode     g   g  0   0   sky130_fd_pr__nfet_01v8     w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}
xnfet_01v8_sat        dn  g  0   0   sky130_fd_pr__nfet_01v8     w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}
xnfet_01v8_lvt_diode  g   g  0   0   sky130_fd_pr__nfet_01v8_lvt w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}
xnfet_01v8_lvt_sat    dn  g  0   0   sky130_fd_pr__nfet_01v8_lvt w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}
xpfet_01v8_diode      gp  gp vdd vdd sky130_fd_pr__pfet_01v8     w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}
xpfet_01v8_sat        dp  gp vdd vdd sky130_fd_pr__pfet_01v8     w={wx} l={lx} nf={nfx} ad={adx} as={asx} pd={pdx} ps={psx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Tables are for w = 10 um in 2 fingers of 5 um or 5 fingers of 2 um.
* Overlap capacitances are kept apart from cgg and cgd in the kit's BSIM4
* instances, so the tables add cgso and cgdo back in.
foreach fingers 2 5
foreach len 0.15 0.18 0.25 0.3 0.35 0.4 0.5 1 2 4
  alterparam nfx=$fingers
  alterparam lx=$len
  reset

  * Device quantities are kept per sweep point only when saved after reset
  foreach mos nfet_01v8 nfet_01v8_lvt pfet_01v8
    foreach bias diode sat
      set inst = @m.x{$mos}_{$bias}.msky130_fd_pr__{$mos}
      save {$inst}[id] {$inst}[gm] {$inst}[gds] {$inst}[cgg] {$inst}[cgd] {$inst}[cgso] {$inst}[cgdo]
    end
  end

  dc vg 0 1.8 0.005

  foreach mos nfet_01v8 nfet_01v8_lvt pfet_01v8
    foreach bias diode sat
      set inst = @m.x{$mos}_{$bias}.msky130_fd_pr__{$mos}
      let id  = abs({$inst}[id])
      let gm  = {$inst}[gm]
      let gds = {$inst}[gds]
      let cgg = {$inst}[cgg] + {$inst}[cgso] + {$inst}[cgdo]
      let cgd = abs({$inst}[cgd]) + {$inst}[cgdo]
      wrdata {$mos}_{$bias}_nf{$fingers}_l{$len}.txt id gm gds cgg cgd
    end
  end
end
end
.endc
.end
