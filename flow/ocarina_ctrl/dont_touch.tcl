# Named kit cells arrive dont_touch from the RTL's attributes
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    incr kept
  }
}
puts "ocarina_ctrl: $kept instances dont_touch"

foreach name {delay_0 delay_1} {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" || ![$inst isDoNotTouch] } {
    error "ocarina_ctrl: $name is missing or not dont_touch after synthesis"
  }
}
