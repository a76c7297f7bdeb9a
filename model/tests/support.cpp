#include "support.hpp"

#include <cmath>
#include <iostream>
#include <sstream>

namespace test {
namespace {

int passed = 0;
int failed = 0;

}  // namespace

void check(bool ok, const std::string& name, const std::string& detail)
{
    if (ok) {
        ++passed;
        std::cout << "pass " << name << (detail.empty() ? "" : " (" + detail + ")") << "\n";
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(double got, double want, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(8);
    detail << "got " << got << ", want " << want << " +/- " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

void between(double got, double low, double high, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(8);
    detail << "got " << got << ", want " << low << " to " << high;
    check(got >= low && got <= high, name, detail.str());
}

void fails(const std::function<void()>& body, const std::vector<std::string>& pieces,
           const std::string& name)
{
    try {
        body();
    } catch (const std::exception& problem) {
        std::string message = problem.what();
        for (const std::string& piece : pieces)
            if (message.find(piece) == std::string::npos) {
                check(false, name, "message '" + message + "' lacks '" + piece + "'");
                return;
            }
        check(true, name, message);
        return;
    }
    check(false, name, "no error raised");
}

void run(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& problem) {
        check(false, name, std::string("unexpected exception: ") + problem.what());
    }
}

int report()
{
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

std::string case_file(const std::string& name) { return std::string(CASES_DIR) + "/" + name; }

}  // namespace test
