Read current return through the shared VSS network
* ----------------------------------------------------------------
* supply_kick.sp
* VREF kick from read current in shared VSS
* ----------------------------------------------------------------

.param iread=72u
.param rshared=1

* supply network
Vsupply supply 0 1.5
Rdd supply vdd_mid 2
Ldd vdd_mid vdd 2n
Rshared vss_pins vss_bench {rshared}
Rss vss_bench vss_mid 2
Lss vss_mid 0 2n

* vref as an ideal 0.6 V source on its VSS pin
Vref_core vref vss_pins 0.6

* read current of fuse_read, links returned to the same VSS node
Iread vdd vss_pins pulse(0 {iread} 20u 1u 1u 10u 100u)

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* all intact, alternating, all blown, with and without the shared metal
foreach shared 1 1e-6
  foreach current 72u 54u 36u
    alterparam rshared=$shared
    alterparam iread=$current
    reset
    tran 10n 60u
    meas tran vref_rest find v(vref) at=15u
    meas tran vref_peak max v(vref) from=15u to=60u
    let kick_uv = 1e6 * (vref_peak - vref_rest)
    echo "rshared $shared  read_current $current  kick_uv $&kick_uv"
    destroy $curplot
  end
end
.endc

.end
