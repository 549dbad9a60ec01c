* rowdec: every address selects its own wordline and no other

.include ../spice/dr_rowdec.sp

* write rail: wordlines swing to VMAX, the shifters' hardest case
VDD vdd 0 {vdd}
VWL vwl 0 {vmax}
VNW vnw 0 {vmax}

* GCLK rises at 10 ns + 20k ns; WLEN from 1 ns after the rise to 1 ns before the fall
VGCLK gclk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VWLEN wlen_source 0 pulse(0 {vdd} 11n 100p 100p 7.9n 20n)
* address k in cycle k, changed 5 ns before its GCLK rise
VA0 a0_source 0 pulse(0 {vdd} 25n 100p 100p 19.9n 40n)
VA1 a1_source 0 pulse(0 {vdd} 45n 100p 100p 39.9n 80n)
VA2 a2_source 0 pulse(0 {vdd} 85n 100p 100p 79.9n 160n)
VA3 a3_source 0 pulse(0 {vdd} 165n 100p 100p 159.9n 320n)

* drivers as in the macro: the replica's GCLK and WLEN inverters, the chip's address cells
XBGCLK gclk gclk_source vdd 0 sg13g2_buf_4
XBWLEN wlen wlen_source vdd 0 sg13g2_buf_4
XBA0 a0 a0_source vdd 0 sg13g2_buf_2
XBA1 a1 a1_source vdd 0 sg13g2_buf_2
XBA2 a2 a2_source vdd 0 sg13g2_buf_2
XBA3 a3 a3_source vdd 0 sg13g2_buf_2

XDEC gclk a0 a1 a2 a3 wlen vdd vwl vnw 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl dr_rowdec

* wordlines: 16 access gates and wire, estimated
CWL0 wl0 0 28f
CWL1 wl1 0 28f
CWL2 wl2 0 28f
CWL3 wl3 0 28f
CWL4 wl4 0 28f
CWL5 wl5 0 28f
CWL6 wl6 0 28f
CWL7 wl7 0 28f
CWL8 wl8 0 28f
CWL9 wl9 0 28f
CWL10 wl10 0 28f
CWL11 wl11 0 28f
CWL12 wl12 0 28f
CWL13 wl13 0 28f
CWL14 wl14 0 28f
CWL15 wl15 0 28f
CRWL rwl 0 28f

* address flip-flops start holding 0, as after a read of word 0
.ic v(xdec.xa0.s)={vdd} v(xdec.xa1.s)={vdd} v(xdec.xa2.s)={vdd} v(xdec.xa3.s)={vdd}

.control
save v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
* 50 ps steps: coarser ones misjudge the previous row's select glitch at
* ss_cold, where WLEN rises before the predecode settles; stop after the last
* cycle, before the addresses change again at 325 ns
tran 50p 321n

* in cycle k only wordline k may rise, and it must reach 80% of VWL
meas tran rail find v(vwl) at=1n
let high = 0.8 * rail
let low = 0.2 * rail
let errors = 0
let least_selected = rail
let most_unselected = 0
let cycle = 0
while cycle lt 16
  let from = 11n + 20n * cycle
  let to = from + 9n
  let line = 0
  foreach wordline wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    meas tran peak max v($wordline) from=$&from to=$&to
    if line = cycle
      let errors = errors + (peak lt high)
      if peak lt least_selected
        let least_selected = peak
      end
    else
      let errors = errors + (peak gt low)
      if peak gt most_unselected
        let most_unselected = peak
      end
    end
    let line = line + 1
  end
  let cycle = cycle + 1
end
echo "decoder_errors = $&errors"
echo "least_selected_v = $&least_selected"
echo "most_unselected_v = $&most_unselected"
.endc
.end
