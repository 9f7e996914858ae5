sense amplifier offset and isolation lag
.param pedestal=0.1 polarity=1 sense=600p
.param release=100p lower=150p fall=400p edge=30p hold=400p
.param lower_width={pedestal*cbl/isink}
.param bl_ramp={polarity > 0 ? isink : 0} blb_ramp={polarity > 0 ? 0 : isink}
.param bl_lower={polarity > 0 ? 0 : isink} blb_lower={polarity > 0 ? isink : 0}
.csparam half_vdd={vdd/2}
.csparam earliest={fall+2p}
.csparam latest={fall+(pedestal+0.3)*cbl/isink}
.csparam hold_time={hold}

xsa BL BLB SAE PCHB OUT OUTB VDD VSS sense_amp
vdd VDD 0 {vdd}
vss VSS 0 0
cbl BL 0 {cbl}
cblb BLB 0 {cbl}

* precharge until release, the amplifier's latch nodes with it
vpchb PCHB 0 pwl(0 0 {release} 0 {release+10p} {vdd})
vprecharge PRECHARGE 0 {vdd}
vrelease RELEASE 0 pwl(0 1 {release} 1 {release+10p} 0)
sbl PRECHARGE BL RELEASE 0 precharge
sblb PRECHARGE BLB RELEASE 0 precharge
.model precharge sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* The reference line is first lowered by a short pulse of its own sink, so
* that the decision changes at a split of either sign.
ibl_lower BL 0 pwl(0 0 {lower} 0 {lower+1p} {bl_lower} {lower+lower_width} {bl_lower} {lower+lower_width+1p} 0)
iblb_lower BLB 0 pwl(0 0 {lower} 0 {lower+1p} {blb_lower} {lower+lower_width} {blb_lower} {lower+lower_width+1p} 0)

* The falling line's sink stops at SAE's 50% rise, so the amplifier is
* credited with no split that develops after it.
ibl_ramp BL 0 pwl(0 0 {fall} 0 {fall+1p} {bl_ramp} {sense} {bl_ramp} {sense+1p} 0)
iblb_ramp BLB 0 pwl(0 0 {fall} 0 {fall+1p} {blb_ramp} {sense} {blb_ramp} {sense+1p} 0)
vsae SAE 0 pwl(0 0 {sense-edge/2} 0 {sense+edge/2} {vdd})

* A read counts as right only when the outputs have parted the right way
* by half the supply a hold time after SAE's 50% rise. Near the decision
* split the latch takes longer than that to resolve, and a search on the
* sign alone moved its split by 2 mV when the window was lengthened.

.control
save v(bl) v(blb) v(sae) v(out) v(outb)
foreach polarity 1 -1
  alterparam polarity = $polarity
  let early = earliest
  let late = latest
  let split_early = 0
  let split_late = 0
  let right_early = 0
  let right_late = 0
  let margin_early = 0
  let margin_late = 0

  * both ends first, then ten halvings
  let step = 0
  repeat 12
    if step = 0
      let sense_at = early
    else
      if step = 1
        let sense_at = late
      else
        let sense_at = (early + late) / 2
      end
    end
    alterparam sense = $&sense_at
    reset
    let decide_at = sense_at + hold_time
    let stop_at = decide_at + 1p
    tran 0.1p $&stop_at 0 1p

    meas tran bl_at_sense find v(bl) when v(sae)=$&half_vdd rise=1
    meas tran blb_at_sense find v(blb) when v(sae)=$&half_vdd rise=1
    let split = $polarity * (blb_at_sense - bl_at_sense)
    meas tran out_at find v(out) at=$&decide_at
    meas tran outb_at find v(outb) at=$&decide_at
    let decided = out_at - outb_at
    let right = $polarity * decided lt (0 - half_vdd)
    if step = 0
      let split_early = split
      let right_early = right
      let margin_early = abs(decided)
    end
    if step = 1
      let split_late = split
      let right_late = right
      let margin_late = abs(decided)
    end
    if step > 1
      if right
        let late = sense_at
        let split_late = split
      else
        let early = sense_at
        let split_early = split
      end
    end
    destroy all
    let step = step + 1
  end
  echo decision $polarity $&split_early $&split_late $&right_early $&right_late $&margin_early $&margin_late
end
.endc
.end
