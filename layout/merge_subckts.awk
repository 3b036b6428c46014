# Merge SPICE files, keeping the first definition of each subcircuit

tolower($1) == ".subckt" {
    name = tolower($2)
    skip = (name in seen)
    seen[name] = 1
}

!skip { print }

tolower($1) == ".ends" { skip = 0 }
