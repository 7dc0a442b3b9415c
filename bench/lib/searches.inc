* Offset and delay code searches

* Both searches run on the converter itself, one conversion a trial from
* reset, with the input taken from the fixture's search source and PD and
* dither held off. ngspice keeps a vector across analyses only if it was made
* before the first one, so a deck that keeps results of its own declares them
* in a control block above this include.

* A deck that sets the variable offset_search_alone there runs the offset
* search alone, at the delay code that the converter holds, and the code
* sources keep their values. A deck that sets search_sample_time (in seconds)
* samples each trial at that time instead of 4 ns, where its clock must have
* its first falling edge.

* The offset comes first, with the delay code at 63, the longest delay and
* the narrowest window. The offset is read from DOUT at DONE, where a flagged
* comparison 1 has been settled by its late sign, so it does not depend on the
* window while the window stays below 2 LSB. The code search needs the offset,
* because its residues are counted from a threshold after offset removal.

* The offset bisection takes 7 conversions, which halve the bracket from 16
* LSB to 0.125 LSB. The code search takes one conversion for each bit whose
* trial is flagged at +1 LSB and two for the others, 6 to 12 in all.

* The code search uses the last-comparison threshold at +6 LSB and converts
* at +1 LSB first. Each of its inputs also puts one earlier comparison at a
* residue of 1 LSB (comparison 3 at -1 LSB, comparison 4 at +1 LSB). A flag
* there drives that bit below, which moves the last residue of the -1 LSB
* input to +3 LSB, so a trial counts FLAG_EARLY as a flag too. Both inputs
* keep comparisons 1 and 2 clear of their windows.

.csparam search_supply = {vdd}

.control
set num_threads=1

* Skip the node table that each trial's operating point prints, so that the
* log shows the trials.
option noinit

* results kept across analyses
let search_half = search_supply / 2
let search_ok = 1
let search_done = 0
let offset_lsb = 0
let window_code = 0
let low = -8
let high = 8
let below_seen = 0
let above_seen = 0
let halving = 0
let weight = 32
let residue = 1
let trial = 0
let trial_input = 0
let trial_code = 63
let level = 0
let code = 0
let flag_bit = 0
let early_bit = 0
let searching_code = 0

* time each trial
let trial_sample = 4e-9
if $?search_sample_time
  let trial_sample = $search_sample_time
end
let trial_gate = trial_sample + 3e-9
let trial_stop = trial_sample + 24e-9

* Stop each trial just after the DONE that registers its code and FLAG. DONE
* stays high until the sampling edge, and the fixture's trial end opens at 7
* ns, so a later trial also waits for 3 ns past its own sampling edge.
save v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(flag) v(flag_early) v(trial_end)
alter @vsearching[dc] = $&search_supply
alter @vtrial[dc] = 1
stop when v(trial_end) > 0.8 when time > $&trial_gate

echo "measuring the offset"
while trial lt 19

  * choose the input and delay code
  if searching_code eq 0
    let trial_input = (low + high) / 2
    let trial_code = 63
  else
    let trial_input = offset_lsb + 6 + residue
    let trial_code = window_code + weight
  end
  alter @vsearch[dc] = $&trial_input
  if $?offset_search_alone eq 0
    let level = search_supply * (floor(trial_code / 32) - 2 * floor(trial_code / 64))
    alter @vcode5[dc] = $&level
    let level = search_supply * (floor(trial_code / 16) - 2 * floor(trial_code / 32))
    alter @vcode4[dc] = $&level
    let level = search_supply * (floor(trial_code / 8) - 2 * floor(trial_code / 16))
    alter @vcode3[dc] = $&level
    let level = search_supply * (floor(trial_code / 4) - 2 * floor(trial_code / 8))
    alter @vcode2[dc] = $&level
    let level = search_supply * (floor(trial_code / 2) - 2 * floor(trial_code / 4))
    alter @vcode1[dc] = $&level
    let level = search_supply * (floor(trial_code / 1) - 2 * floor(trial_code / 2))
    alter @vcode0[dc] = $&level
  end

  * convert once
  tran 50p $&trial_stop 0 200p
  let done_time = -1
  meas tran done_time when v(done)=$&search_half rise=1 td=$&trial_sample
  if done_time lt 0
    echo "error: the conversion of $&trial_input LSB at delay code $&trial_code gave no DONE"
    let search_ok = 0
    break
  end

  * read the code and FLAG after DONE
  let read_time = done_time + 0.2e-9
  let bit5 = -1
  let bit4 = -1
  let bit3 = -1
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  let flag_level = -1
  let early_level = -1
  meas tran bit5 find v(dout5) at=$&read_time
  meas tran bit4 find v(dout4) at=$&read_time
  meas tran bit3 find v(dout3) at=$&read_time
  meas tran bit2 find v(dout2) at=$&read_time
  meas tran bit1 find v(dout1) at=$&read_time
  meas tran bit0 find v(dout0) at=$&read_time
  meas tran flag_level find v(flag) at=$&read_time
  meas tran early_level find v(flag_early) at=$&read_time
  if (bit5 lt -0.5) | (bit4 lt -0.5) | (bit3 lt -0.5) | (bit2 lt -0.5) | (bit1 lt -0.5) | (bit0 lt -0.5) | (flag_level lt -0.5) | (early_level lt -0.5)
    echo "error: the code or FLAG of the conversion of $&trial_input LSB was not measured"
    let search_ok = 0
    break
  end
  let code = (bit5 gt search_half) * 32 + (bit4 gt search_half) * 16 + (bit3 gt search_half) * 8
  let code = code + (bit2 gt search_half) * 4 + (bit1 gt search_half) * 2 + (bit0 gt search_half)
  let flag_bit = flag_level gt search_half
  let early_bit = early_level gt search_half

  * halve the offset bracket on the sign of comparison 1
  if searching_code eq 0
    echo "offset trial: input $&trial_input LSB gives code $&code"
    if code ge 32
      let high = trial_input
      let above_seen = 1
    else
      let low = trial_input
      let below_seen = 1
    end
    let halving = halving + 1
    if halving ge 7
      let offset_lsb = (low + high) / 2
      echo "offset_lsb = $&offset_lsb"
      if (below_seen eq 0) | (above_seen eq 0)
        echo "error: the sign of comparison 1 lies outside -8 to +8 LSB"
        let search_ok = 0
        break
      end
      if $?offset_search_alone
        break
      end
      let searching_code = 1
      echo "searching the delay code"
    end

  * keep the trial bit while the window is wider than 1 LSB
  else
    echo "code trial: delay code $&trial_code at residue $&residue LSB gives code $&code, FLAG $&flag_bit, FLAG_EARLY $&early_bit"
    if (flag_bit eq 1) | (early_bit eq 1) | (residue lt 0)
      if (flag_bit eq 1) | (early_bit eq 1)
        let window_code = trial_code
      end
      let weight = weight / 2
      let residue = 1
      if weight lt 1
        let search_done = 1
        break
      end
    else
      let residue = -1
    end
  end
  let trial = trial + 1
end

* check the delay code
if (search_ok eq 1) & ($?offset_search_alone eq 0)
  echo "window_code = $&window_code"
  if search_done eq 0
    echo "error: the delay code search did not finish within its trials"
    let search_ok = 0
  end
  if (window_code eq 0) | (window_code eq 63)
    echo "error: the delay code search ended at code $&window_code"
    let search_ok = 0
  end
end

* apply the delay code and return the input to the deck
alter @vsearching[dc] = 0
alter @vtrial[dc] = 0
if $?offset_search_alone eq 0
  let level = search_supply * (floor(window_code / 32) - 2 * floor(window_code / 64))
  alter @vcode5[dc] = $&level
  let level = search_supply * (floor(window_code / 16) - 2 * floor(window_code / 32))
  alter @vcode4[dc] = $&level
  let level = search_supply * (floor(window_code / 8) - 2 * floor(window_code / 16))
  alter @vcode3[dc] = $&level
  let level = search_supply * (floor(window_code / 4) - 2 * floor(window_code / 8))
  alter @vcode2[dc] = $&level
  let level = search_supply * (floor(window_code / 2) - 2 * floor(window_code / 4))
  alter @vcode1[dc] = $&level
  let level = search_supply * (floor(window_code / 1) - 2 * floor(window_code / 2))
  alter @vcode0[dc] = $&level
end
.endc
