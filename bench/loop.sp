* orcette loop: rail and trim DAC loop gains by Tian's method, three codes
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 0

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
rsrcp  inp   0     50
rsrcn  inn   0     50
rmix   outp  outn  100

*----------------------------------------------------------------
* Package and device under test
*----------------------------------------------------------------
* The top level of orcette, repeated here with Tian's probes between the
* rail and the regulator's sense pin, and between the DAC's sense node and
* its amplifier input. Keep it equal to circuit/orcette.sp.
.include package.sp
.include ../circuit/orcette_core.sp
xpkg   inp inn vdd 0  pin_inp pin_inn pin_vdd pin_vss pin_vss3  orcette_package
xcore  in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep pin_vdd pin_vss vdd3 pin_vss3  orcette_core
xreg   pin_vdd pin_vss rep vreg sense ibias                                          orcette_regulator
xdac   pin_vdd pin_vss iref trim4 trim3 trim2 trim1 trim0 rep ibias sense_dac dac_in      orcette_trim_dac
xdet   pin_inp pin_inn s1p s1n outp outn en swap det_a det_b pin_vdd pin_vss           orcette_detector
xcmp   det_a det_b en az latch q pin_vdd pin_vss                                      orcette_comparator
rgp    lgp   in1p  1.5
rgn    lgn   in1n  1.5
xlgp   pin_inp  lgp   orcette_inductor l=13n
xlgn   pin_inn  lgn   orcette_inductor l=13n
xlsp   s1p   t1    orcette_inductor l=0.5n
xlsn   s1n   t1    orcette_inductor l=0.5n
xlt1   t1    pin_vss   orcette_inductor l=0.95n
xld1p  vreg  d1p   orcette_inductor l=2.0n
xld1n  vreg  d1n   orcette_inductor l=2.0n
xlt2   t2    pin_vss   orcette_inductor l=1.6n
xld2p  vreg  d2p   orcette_inductor l=1.68n
xld2n  vreg  d2n   orcette_inductor l=1.68n
xlt3   t3    pin_vss3  orcette_inductor l=1.0n
xld3p  vdd3  outp  orcette_inductor l=2.0n
xld3n  vdd3  outn  orcette_inductor l=2.0n

*----------------------------------------------------------------
* Loop probes
*----------------------------------------------------------------
vprobe  sense   vreg       dc 0 ac 1
iprobe  0       sense      dc 0 ac 0
vdprobe dac_in  sense_dac  dc 0 ac 0
idprobe 0       dac_in     dc 0 ac 0

*----------------------------------------------------------------
* Analyses
*----------------------------------------------------------------
* Voltage and current injection in two AC runs for each loop at each
* code, with the other probe silent; the return ratio is
* -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)).
.control
set num_threads=1
foreach trim 0 16 31
  alterparam code = $trim
  reset
  op
  if $trim = 0
    set code_name = "00000"
  end
  if $trim = 16
    set code_name = "10000"
  end
  if $trim = 31
    set code_name = "11111"
  end

  * Rail loop
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  let vv = v(sense)
  let iv = i(vprobe)
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let vi = v(sense)
  let ii = i(vprobe)
  let vv = {$voltage_run}.vv
  let iv = {$voltage_run}.iv
  let tloop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  write loop_{$code_name}.raw frequency tloop
  alter iprobe acmag = 0

  * DAC loop
  alter vdprobe acmag = 1
  alter idprobe acmag = 0
  ac dec 40 1k 10g
  let vv = v(dac_in)
  let iv = i(vdprobe)
  set voltage_run = $curplot
  alter vdprobe acmag = 0
  alter idprobe acmag = 1
  ac dec 40 1k 10g
  let vi = v(dac_in)
  let ii = i(vdprobe)
  let vv = {$voltage_run}.vv
  let iv = {$voltage_run}.iv
  let tloop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  write dac_loop_{$code_name}.raw frequency tloop
  alter idprobe acmag = 0
end
.endc
.end
