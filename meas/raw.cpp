#include "raw.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace safiq {
namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    const char* space = " \t\r\n";
    std::size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(space) - first + 1);
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

bool parse_double(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size();
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path)
    {
        std::error_code code;
        if (!std::filesystem::exists(path, code))
            fail("no such file");
        if (std::filesystem::is_directory(path, code))
            fail("is a directory, not a raw file");
        size_ = std::filesystem::file_size(path, code);
        if (code)
            fail("cannot read size (" + code.message() + ")");
        in_.open(path, std::ios::binary);
        if (!in_)
            fail(std::string("cannot open (") + std::strerror(errno) + ")");
    }

    [[noreturn]] void fail(const std::string& problem) const
    {
        throw RawError(path_ + ": " + problem);
    }

    bool line(std::string& text)
    {
        if (!std::getline(in_, text))
            return false;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        return true;
    }

    std::size_t count(const std::string& text, const std::string& field) const
    {
        std::string value = trim(text);
        bool digits = !value.empty() && value.size() < 16 &&
                      std::all_of(value.begin(), value.end(),
                                  [](unsigned char c) { return std::isdigit(c); });
        if (!digits)
            fail("bad " + field + " '" + value + "' in header");
        return std::stoull(value);
    }

    // A following plot must start right after the data with its Title line.
    bool at_next_plot()
    {
        while (in_ && std::strchr("\r\n \t", in_.peek()) && in_.peek() != EOF)
            in_.get();
        char word[6];
        auto start = in_.tellg();
        if (!in_.read(word, sizeof word)) {
            in_.clear();
            return false;
        }
        in_.seekg(start);
        return lower(std::string(word, sizeof word)) == "title:";
    }

    std::uintmax_t remaining()
    {
        auto position = in_.tellg();
        return position < 0 ? 0 : size_ - static_cast<std::uintmax_t>(position);
    }

    std::ifstream& stream() { return in_; }
    std::uintmax_t size() const { return size_; }

private:
    std::string path_;
    std::ifstream in_;
    std::uintmax_t size_ = 0;
};

// Returns true for binary data, false for ASCII values
bool read_header(Reader& reader, Plot& plot)
{
    bool have_flags = false, have_variables = false;
    bool have_count = false, have_points = false;
    std::string text;

    while (reader.line(text)) {
        if (trim(text).empty())
            continue;
        std::size_t colon = text.find(':');
        if (colon == std::string::npos)
            reader.fail("garbled header line '" + trim(text).substr(0, 40) + "'");
        std::string key = lower(trim(text.substr(0, colon)));
        std::string value = text.substr(colon + 1);

        if (key == "title") {
            plot.title = trim(value);
        } else if (key == "plotname") {
            plot.name = trim(value);
        } else if (key == "flags") {
            for (const std::string& flag : split(lower(value))) {
                if (flag == "real" || flag == "complex") {
                    plot.complex = flag == "complex";
                    have_flags = true;
                } else if (flag != "padded" && flag != "unpadded" && flag != "forward" &&
                           flag != "log" && flag != "double") {
                    reader.fail("unknown Flags '" + trim(value) + "'");
                }
            }
            if (!have_flags)
                reader.fail("Flags '" + trim(value) + "' names neither real nor complex");
        } else if (key == "no. variables") {
            std::size_t count = reader.count(value, "No. Variables");
            if (count == 0)
                reader.fail("No. Variables is 0");
            plot.names.resize(count);
            plot.types.resize(count);
            have_count = true;
        } else if (key == "no. points") {
            plot.points = reader.count(value, "No. Points");
            have_points = true;
        } else if (key == "variables") {
            if (!have_count)
                reader.fail("Variables block comes before No. Variables");
            std::string entry = value;
            for (std::size_t i = 0; i < plot.names.size(); ++i) {
                if ((i > 0 || trim(entry).empty()) && !reader.line(entry))
                    reader.fail("header cut short in the Variables block");
                std::vector<std::string> words = split(entry);
                if (words.size() < 3 || words[0] != std::to_string(i))
                    reader.fail("bad Variables line " + std::to_string(i) + " '" +
                                trim(entry) + "'");
                plot.names[i] = words[1];
                plot.types[i] = words[2];
            }
            have_variables = true;
        } else if (key == "binary" || key == "values") {
            if (!have_flags)
                reader.fail("header has no Flags line");
            if (!have_count)
                reader.fail("header has no No. Variables line");
            if (!have_points)
                reader.fail("header has no No. Points line");
            if (!have_variables)
                reader.fail("header has no Variables block");
            return key == "binary";
        }
    }
    reader.fail("header cut short (no Binary: or Values: line)");
}

void read_binary(Reader& reader, Plot& plot, const std::vector<bool>& keep)
{
    const std::size_t width = plot.complex ? 2 : 1;
    const std::size_t row = plot.names.size() * width;
    const std::uintmax_t need = static_cast<std::uintmax_t>(plot.points) * row * 8;
    const std::uintmax_t have = reader.remaining();
    if (have < need)
        reader.fail("truncated: " + std::to_string(have) + " data bytes for " +
                    std::to_string(plot.points) + " points of " +
                    std::to_string(plot.names.size()) + " vectors, expected " +
                    std::to_string(need));

    const std::size_t chunk = 4096;
    std::vector<double> buffer(chunk * row);
    for (std::size_t done = 0; done < plot.points;) {
        std::size_t rows = std::min(chunk, plot.points - done);
        if (!reader.stream().read(reinterpret_cast<char*>(buffer.data()),
                                  static_cast<std::streamsize>(rows * row * 8)))
            reader.fail("read error in binary data");
        for (std::size_t r = 0; r < rows; ++r)
            for (std::size_t i = 0; i < keep.size(); ++i) {
                if (!keep[i])
                    continue;
                plot.values[i].push_back(buffer[r * row + i * width]);
                if (plot.complex)
                    plot.imaginary[i].push_back(buffer[r * row + i * width + 1]);
            }
        done += rows;
    }
}

void read_ascii(Reader& reader, Plot& plot, const std::vector<bool>& keep)
{
    std::string token;
    for (std::size_t p = 0; p < plot.points; ++p) {
        double index;
        if (!(reader.stream() >> token))
            reader.fail("truncated: ASCII values end at point " + std::to_string(p) +
                        " of " + std::to_string(plot.points));
        if (!parse_double(token, index))
            reader.fail("bad point index '" + token + "' at point " + std::to_string(p));

        for (std::size_t i = 0; i < keep.size(); ++i) {
            if (!(reader.stream() >> token))
                reader.fail("truncated: ASCII values end at point " + std::to_string(p) +
                            " of " + std::to_string(plot.points));
            double real = 0, imaginary = 0;
            bool good;
            if (plot.complex) {
                std::size_t comma = token.find(',');
                good = comma != std::string::npos &&
                       parse_double(token.substr(0, comma), real) &&
                       parse_double(token.substr(comma + 1), imaginary);
            } else {
                good = parse_double(token, real);
            }
            if (!good)
                reader.fail("bad value '" + token + "' at point " + std::to_string(p));
            if (keep[i]) {
                plot.values[i].push_back(real);
                if (plot.complex)
                    plot.imaginary[i].push_back(imaginary);
            }
        }
    }
}

}  // namespace

std::string canonical_name(const std::string& name)
{
    std::string text = lower(trim(name));
    if (text.size() > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')')
        return text.substr(2, text.size() - 3);
    const std::string branch = "#branch";
    if (text.size() > branch.size() &&
        text.compare(text.size() - branch.size(), branch.size(), branch) == 0)
        return "i(" + text.substr(0, text.size() - branch.size()) + ")";
    return text;
}

int Plot::find(const std::string& vector_name) const
{
    std::string wanted = canonical_name(vector_name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (canonical_name(names[i]) == wanted)
            return static_cast<int>(i);
    return -1;
}

const std::vector<double>& Plot::vector(const std::string& vector_name) const
{
    int index = find(vector_name);
    if (index < 0)
        throw RawError("no vector '" + vector_name + "' in plot '" + name + "'");
    return values[index];
}

Plot read_raw(const std::string& path, const std::string& plot_name,
              const std::vector<std::string>& wanted)
{
    Reader reader(path);
    if (reader.size() == 0)
        reader.fail("empty file");
    std::vector<std::string> seen;

    while (true) {
        Plot plot;
        bool binary = read_header(reader, plot);
        bool chosen = plot_name.empty() ||
                      lower(plot.name).compare(0, plot_name.size(), lower(plot_name)) == 0;
        seen.push_back(plot.name);

        std::vector<bool> keep(plot.names.size(), false);
        if (chosen) {
            keep[0] = true;
            for (const std::string& name : wanted) {
                int index = plot.find(name);
                if (index < 0) {
                    std::string list;
                    for (std::size_t i = 0; i < plot.names.size() && i < 24; ++i)
                        list += (i ? " " : "") + plot.names[i];
                    if (plot.names.size() > 24)
                        list += " ...";
                    reader.fail("no vector '" + name + "' in plot '" + plot.name +
                                "' (vectors: " + list + ")");
                }
                keep[index] = true;
            }
            if (wanted.empty())
                keep.assign(keep.size(), true);
        }
        plot.values.resize(plot.names.size());
        plot.imaginary.resize(plot.complex ? plot.names.size() : 0);
        for (std::size_t i = 0; i < keep.size(); ++i)
            if (keep[i]) {
                plot.values[i].reserve(plot.points);
                if (plot.complex)
                    plot.imaginary[i].reserve(plot.points);
            }

        if (binary)
            read_binary(reader, plot, keep);
        else
            read_ascii(reader, plot, keep);

        if (chosen)
            return plot;
        if (!reader.at_next_plot()) {
            std::string list;
            for (const std::string& name : seen)
                list += (list.empty() ? "'" : ", '") + name + "'";
            reader.fail("no plot named '" + plot_name + "' (plots: " + list + ")");
        }
    }
}

}  // namespace safiq
