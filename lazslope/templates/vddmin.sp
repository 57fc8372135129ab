XDUT VDD 0 VOUT @CELL@
VDD VDD 0 dc {vdd}
CLOAD VOUT 0 1p

.control
set numdgt=7

* Supply down from 3.3 to 1.2 V at both ends of the range
option temp=-40
dc VDD 3.3 1.2 -0.01
set coldplot = $curplot
option temp=125
dc VDD 3.3 1.2 -0.01
let cold = {$coldplot}.v(VOUT)
let hot = v(VOUT)
let supply = "v-sweep"
let coldpoints = length(cold)
let hotpoints = length(hot)
if coldpoints <> 211 or hotpoints <> 211
  echo "vddmin: the sweeps have $&coldpoints and $&hotpoints points where 211 were asked for"
else
  if abs(supply[0] - 3.3) > 1e-6 or abs(supply[210] - 1.2) > 1e-6
    echo "vddmin: the sweeps run from $&supply[0] to $&supply[210] V, not from 3.3 to 1.2 V"
  else
    if hot[0] = cold[0]
      echo "vddmin: VOUT at 3.3 V is the same at -40 and 125 C, so the slope has no reference"
    else

      * First supply whose slope leaves the 2 % band
      let ratio = (hot - cold)/(hot[0] - cold[0])
      let index = 1
      while index < 211
        if abs(ratio[index] - 1) > 0.02
          break
        end
        let index = index + 1
      end
      let vddmin_v = supply[index - 1]
      print vddmin_v
    end
  end
end
.endc
.end
