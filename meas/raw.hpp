// ngspice raw file reader (binary and ASCII)
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace safiq {

struct RawError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Plot {
    std::string title;
    std::string name;
    bool complex = false;
    std::size_t points = 0;
    std::vector<std::string> names;
    std::vector<std::string> types;
    // Real and imaginary parts, indexed like names.
    // Vectors not asked for are left empty.
    std::vector<std::vector<double>> values;
    std::vector<std::vector<double>> imaginary;

    int find(const std::string& vector_name) const;
    const std::vector<double>& scale() const { return values.at(0); }
    const std::vector<double>& vector(const std::string& vector_name) const;
};

// Reads the first plot, or the first whose Plotname starts with plot_name
// (case-insensitive). With a non-empty wanted list only the scale and those
// vectors are kept, which matters for long transient runs.
Plot read_raw(const std::string& path, const std::string& plot_name = "",
              const std::vector<std::string>& wanted = {});

// Lower case, v(node) -> node, name#branch -> i(name)
std::string canonical_name(const std::string& name);

}  // namespace safiq
