ifvga_dac testbench
* ==============================================================================
* dac.sp : tail DAC codes, steps, OTAB and off state
* ==============================================================================

.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ifvga_bias.spice
.include ../../cells/ifvga_dac.spice

.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The ammeter on the DAC's supply pin leaves out the bias block. The clamp
* stands for the bias block pulling IBD to VSS while the IP is off.

vsupply    vdd       0        {vdd}
vidd       vdd       vdd_dac  0
iref       vdd       iref     10u
xbias      vdd       0        iref     nb       pb       ibd      ifvga_bias
xclamp     ibd       clamp    0        0        sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclamp     clamp     0        pwl(0 {vdd} 3u {vdd} 3.001u 0 28.6u 0 28.601u {vdd} 29.1u {vdd}
+ 29.101u 0 29.8u 0 29.801u {vdd} 30.3u {vdd} 30.301u 0 31u 0 31.001u {vdd} 31.5u {vdd}
+ 31.501u 0 32.2u 0 32.201u {vdd} 32.7u {vdd} 32.701u 0 33.4u 0 33.401u {vdd} 33.9u {vdd}
+ 33.901u 0 34.6u 0 34.601u {vdd} 35.1u {vdd} 35.101u 0 35.8u 0 35.801u {vdd} 36.3u {vdd}
+ 36.301u 0)

* tail held at a fixed voltage, OTAB loaded as in the top
vtail      tail      0        0.2
cotab      otab      0        10f

* ------------------------------------------------------------------------------
* Code drive
* ------------------------------------------------------------------------------
* Each pin is driven through 1 kohm with 1 ns edges, and its ammeter gives
* the pull-down current. The run starts settled at code 7 with IBD held at
* VSS and releases IBD at 3 us. The codes are then:
*   4 to 19 us     code 0, then one code each 1 us, 0 to 7 and back to 0
*   19 to 28.6 us  one step each 1.2 us, 0 to 7 and back with the pins 1 ns
*                  apart from CODE0 up, then from CODE2 down, and 3 to 4 in
*                  both orders
*   28.6 to 37.5 us  codes 0 to 6, each set while IBD is held for 0.5 us
*                  and released 1.2 us after the one before

vcode2     drive2   0        pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd}
+ 15u {vdd} 15.001u 0 19.002u 0 19.003u {vdd} 20.202u {vdd} 20.203u 0 21.4u 0 21.401u {vdd}
+ 22.6u {vdd} 22.601u 0 25.002u 0 25.003u {vdd} 26.2u {vdd} 26.201u 0 27.4u 0 27.401u {vdd}
+ 28.7u {vdd} 28.701u 0 33.5u 0 33.501u {vdd})
vcode1     drive1   0        pwl(0 {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0
+ 10u 0 10.001u {vdd} 13u {vdd} 13.001u 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0
+ 19.001u 0 19.002u {vdd} 20.201u {vdd} 20.202u 0 21.401u 0 21.402u {vdd}
+ 22.601u {vdd} 22.602u 0 23.8u 0 23.801u {vdd} 25.001u {vdd} 25.002u 0 26.2u 0 26.201u {vdd}
+ 27.401u {vdd} 27.402u 0 31.1u 0 31.101u {vdd} 33.5u {vdd} 33.501u 0 35.9u 0 35.901u {vdd})
vcode0     drive0   0        pwl(0 {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0
+ 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd}
+ 12u {vdd} 12.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd}
+ 16u {vdd} 16.001u 0 17u 0 17.001u {vdd} 18u {vdd} 18.001u 0 19u 0 19.001u {vdd}
+ 20.2u {vdd} 20.201u 0 21.402u 0 21.403u {vdd} 22.602u {vdd} 22.603u 0 23.8u 0 23.801u {vdd}
+ 25u {vdd} 25.001u 0 26.2u 0 26.201u {vdd} 27.402u {vdd} 27.403u 0 29.9u 0 29.901u {vdd}
+ 31.1u {vdd} 31.101u 0 32.3u 0 32.301u {vdd} 33.5u {vdd} 33.501u 0 34.7u 0 34.701u {vdd}
+ 35.9u {vdd} 35.901u 0)
rcode2     drive2   meter2   1k
rcode1     drive1   meter1   1k
rcode0     drive0   meter0   1k
vpin2      meter2   code2    0
vpin1      meter1   code1    0
vpin0      meter0   code0    0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdac       vdd_dac  0        code2    code1    code0    tail     ibd      otab     ifvga_dac

.control
set noaskquit
save v(ibd) v(otab) i(vtail) i(vidd) i(vpin2) i(vpin1) i(vpin0)
+ @m.xdac.xotab.msky130_fd_pr__nfet_01v8[id]
compose stair values 0 1 2 3 4 5 6 7 6 5 4 3 2 1 0
compose skewcodes values 0 7 0 7 0 3 4 3 4
compose skewsteps values 0 1 2 3 5 7
set skeworders = ( up up down down up down )

foreach level 200 500

  * ----------------------------------------------------------------------------
  * Every test with the tail at 0.2 V, the staircase again at 0.5 V
  * ----------------------------------------------------------------------------
  if $level = 200
    tran 2n 37.5u
  else
    reset
    alter vtail dc=0.5
    tran 2n 19u
  end
  let itail = -i(vtail)
  let iota = @m.xdac.xotab.msky130_fd_pr__nfet_01v8[id]

  * final values of each code on the way up
  let step = 0
  while step lt 8
    let ta = 4.75u + step * 1u
    let tb = 4.97u + step * 1u
    meas tran mtail avg itail from=$&ta to=$&tb
    let value = mtail * 1e6
    echo "itail_c{$&step}_mv$level = $&value"
    if $level = 200
      meas tran mota avg iota from=$&ta to=$&tb
      meas tran msupply avg i(vidd) from=$&ta to=$&tb
      let value = mota * 1e6
      echo "iota_c{$&step} = $&value"
      let value = msupply * 1e6
      echo "idd_c{$&step} = $&value"
    end
    let step = step + 1
  end

  * IBD's largest move and the tail 0.25 us after each edge
  let step = 1
  while step lt 15
    let edge = 4u + step * 1u
    let ta = edge - 0.2u
    let tb = edge + 0.999u
    let tc = edge + 0.75u
    let td = edge + 0.97u
    let tq = edge + 0.25u
    meas tran mbase avg v(ibd) from=$&ta to=$&edge
    meas tran mhigh max v(ibd) from=$&edge to=$&tb
    meas tran mlow min v(ibd) from=$&edge to=$&tb
    meas tran mfinal avg itail from=$&tc to=$&td
    meas tran mquarter find itail at=$&tq
    let moveup = mhigh - mbase
    let movedown = mbase - mlow
    let move = ((moveup gt movedown) * moveup + (moveup le movedown) * movedown) * 1e3
    let error = (mquarter / mfinal - 1) * 100
    let codefrom = stair[step - 1]
    let codeto = stair[step]
    echo "vbias_move_{$&codefrom}{$&codeto}_mv$level = $&move"
    echo "settle_{$&codefrom}{$&codeto}_mv$level = $&error"
    let step = step + 1
  end

  if $level = 200

    * --------------------------------------------------------------------------
    * IBD held at VSS, code 7
    * --------------------------------------------------------------------------
    meas tran moff avg i(vidd) from=2u to=2.95u
    meas tran mpin2 avg i(vpin2) from=2u to=2.95u
    meas tran mpin1 avg i(vpin1) from=2u to=2.95u
    meas tran mpin0 avg i(vpin0) from=2u to=2.95u
    meas tran motab find v(otab) at=2.95u
    let value = moff * 1e9
    echo "idd_off_na = $&value"
    let value = mpin2 * 1e6
    echo "ipin_code2 = $&value"
    let value = mpin1 * 1e6
    echo "ipin_code1 = $&value"
    let value = mpin0 * 1e6
    echo "ipin_code0 = $&value"
    let value = motab * 1e3
    echo "votab_off_mv = $&value"

    * --------------------------------------------------------------------------
    * Pins 1 ns apart
    * --------------------------------------------------------------------------
    * IBD's largest move, and the tail 0.5 us after the first edge
    let index = 0
    foreach order $skeworders
      let step = skewsteps[index]
      let edge = 19u + step * 1.2u
      let ta = edge - 0.2u
      let tb = edge + 1.199u
      let tc = edge + 0.9u
      let td = edge + 1.15u
      let th = edge + 0.5u
      meas tran mbase avg v(ibd) from=$&ta to=$&edge
      meas tran mhigh max v(ibd) from=$&edge to=$&tb
      meas tran mlow min v(ibd) from=$&edge to=$&tb
      meas tran mfinal avg itail from=$&tc to=$&td
      meas tran mhalf find itail at=$&th
      let moveup = mhigh - mbase
      let movedown = mbase - mlow
      let move = ((moveup gt movedown) * moveup + (moveup le movedown) * movedown) * 1e3
      let error = (mhalf / mfinal - 1) * 100
      let codefrom = skewcodes[step]
      let codeto = skewcodes[step + 1]
      echo "vbias_skew_{$&codefrom}{$&codeto}_$order = $&move"
      echo "settle_skew_{$&codefrom}{$&codeto}_$order = $&error"
      let index = index + 1
    end

    * --------------------------------------------------------------------------
    * IBD released
    * --------------------------------------------------------------------------
    * time after the release at which the tail and the OTAB diode current
    * last leave 2% of their final values, code 7 first
    let step = -1
    while step lt 7
      let edge = 29.1u + step * 1.2u
      let code = step
      if step lt 0
        let edge = 3u
        let code = 7
      end
      let tc = edge + 0.5u
      let td = edge + 0.69u
      meas tran mfinal avg itail from=$&tc to=$&td
      meas tran mfinalota avg iota from=$&tc to=$&td
      let tailerror = abs(itail / mfinal - 1)
      let otaerror = abs(iota / mfinalota - 1)
      meas tran mtailtime when tailerror=0.02 fall=last from=$&edge to=$&td
      meas tran motatime when otaerror=0.02 fall=last from=$&edge to=$&td
      let value = (mtailtime - edge) * 1e6
      echo "settle_release_tail_c{$&code} = $&value"
      let value = (motatime - edge) * 1e6
      echo "settle_release_ota_c{$&code} = $&value"
      let step = step + 1
    end
  end
end
.endc

.end
