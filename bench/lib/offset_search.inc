* Offset search on the converter

* The deck's staircase must start at +0.5 LSB with its first sampling edge
* before 5 ns. Each trial shifts that first input by the offset source and
* converts once. The deck declares low, high, step, middle, shift, code and
* offset_lsb above the delay code search, so that they outlive each analysis.


.control
set num_threads=1

* Find the offset on the sign of comparison 1, where codes 31 and 32 meet,
* by four halvings of the bracket from -2 to +2 LSB, which leave it within
* 0.125 LSB. The bracket is wide because mismatch samples have offsets near
* 1 LSB.
save v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(trial_end)
let low = -2
let high = 2
let step = 0
let offset_lsb = 0
if search_ok eq 1
  echo "measuring the offset"
  alter @vtrial[dc] = 1
  stop when v(trial_end) > 0.8
  while step lt 4
    let middle = (low + high) / 2
    let shift = middle - 0.5
    alter @voffset[dc] = $&shift
    tran 50p 28n 0 200p
    let done_time = -1
    meas tran done_time when v(done)=$&search_half rise=1
    if done_time lt 0
      echo "error: the conversion at $&middle LSB gave no DONE"
      let search_ok = 0
    end
    let read_time = done_time + 0.2e-9
    meas tran bit5 find v(dout5) at=$&read_time
    meas tran bit4 find v(dout4) at=$&read_time
    meas tran bit3 find v(dout3) at=$&read_time
    meas tran bit2 find v(dout2) at=$&read_time
    meas tran bit1 find v(dout1) at=$&read_time
    meas tran bit0 find v(dout0) at=$&read_time
    let code = (bit5 gt search_half) * 32 + (bit4 gt search_half) * 16 + (bit3 gt search_half) * 8
    let code = code + (bit2 gt search_half) * 4 + (bit1 gt search_half) * 2 + (bit0 gt search_half)
    echo "input $&middle LSB gives code $&code"
    if code ge 32
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  alter @vtrial[dc] = 0
end
let offset_lsb = (low + high) / 2
echo "offset_lsb = $&offset_lsb"
if (low eq -2) | (high eq 2)
  echo "error: the sign of comparison 1 lies outside -2 to +2 LSB"
  let search_ok = 0
end
.endc
