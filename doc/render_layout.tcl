# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/render_layout.tcl
# after make layout; writes doc/switch_core.png

set width 640
path search build/layout
load switch_core -silent
select top cell
expand
box values {*}[property FIXED_BBOX]
plot pnm build/layout/switch_core.pnm $width

# pnm to png, with Tcl's own zlib
proc chunk {out type data} {
    puts -nonewline $out [binary format I [string length $data]]
    puts -nonewline $out $type$data
    puts -nonewline $out [binary format I [zlib crc32 $type$data]]
}

set in [open build/layout/switch_core.pnm rb]
set raw [read $in]
close $in
# header: P6, width, height, maxval, each after whitespace
regexp {^P6\s+(\d+)\s+(\d+)\s+(\d+)\s} $raw header columns lines maxval
set pixels [string range $raw [string length $header] end]

set rows ""
set stride [expr {$columns * 3}]
for {set y 0} {$y < $lines} {incr y} {
    append rows \x00 [string range $pixels [expr {$y * $stride}] [expr {($y + 1) * $stride - 1}]]
}

set out [open doc/switch_core.png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
chunk $out IHDR [binary format IIccccc $columns $lines 8 2 0 0 0]
chunk $out IDAT [zlib compress $rows 9]
chunk $out IEND ""
close $out
quit -noprompt
