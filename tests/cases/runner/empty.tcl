puts "no case at all"
