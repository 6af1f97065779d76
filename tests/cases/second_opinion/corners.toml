include = "limits.toml"

[[corner]]
name = "tt"
lib = ["small.lib"]

[[corner]]
name = "ss"
lib = ["template_axes.lib"]

[[corner]]
name = "sf"
lib = ["absent.lib"]
