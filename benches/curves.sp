Code current of one column against the bitline voltage during the read pulse

.include benches/common.sp

.include benches/column_bench.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
op
let vsup = v(vdd)
set supply = "$&vsup"
shell rm -f curves_code*.txt

foreach code 10 12 14 16 18
  let bits = ($code - 10) / 2
  let k = 1
  dowhile k <= 4
    if bits >= k
      alter vt$&k dc = $supply
    else
      alter vt$&k dc = 0
    end
    let k = k + 1
  end
  foreach level 0 100 200 300 400 500 600 700 800 900 1000 1100 1200 1300
    let blv = $level / 1000
    alter vbl dc = blv
    save v(rp) i(vbl) i(vibias)
    tran 0.1n 45n 0 0.1n
    wrdata curves_code{$code}_bl{$level}.txt v(rp) i(vbl) i(vibias)
    destroy all
  end
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
