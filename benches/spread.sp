Code current of one column over mismatch, DC and during the read pulse

.include benches/common.sp

.include benches/column_bench.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
* Every operating point of this bench ends in gmin stepping, so the direct Newton
* iterations before it are skipped
option noopiter
op
let vsup = v(vdd)
set supply = "$&vsup"
shell rm -f spread_dc.txt spread_code*.txt

* Each code's transient starts from its own operating point, as after EN rises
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
  foreach level 0 550 1100
    let blv = $level / 1000
    alter vbl dc = blv

    * DC, RP HIGH
    op
    let current = i(vbl) * 1e6
    let bias = abs(i(vibias)) * 1e6
    echo "$code $level $&current $&bias" >> spread_dc.txt
    destroy all

    * TWO READ PULSES
    save v(rp) i(vbl) i(vibias)
    * The second pulse falls at about 40.5 ns at tt
    tran 0.1n 42n 0 0.1n
    wrdata spread_code{$code}_bl{$level}.txt v(rp) i(vbl) i(vibias)
    destroy all
  end
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
