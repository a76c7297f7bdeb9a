# The bench library, sourced from the project's root with $bench set
lib=$(dirname "${BASH_SOURCE[0]}")
source "$lib/setup.sh"
source "$lib/spice.sh"
source "$lib/rings.sh"
