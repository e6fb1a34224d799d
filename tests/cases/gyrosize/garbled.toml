# Limits file with a line that is not TOML
[[corner]]
name = "tt"
temp: 27
