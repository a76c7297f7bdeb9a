// Checks for the model's unit tests
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace test {

void check(bool ok, const std::string& name, const std::string& detail = "");
void near(double got, double want, double tolerance, const std::string& name);
void between(double got, double low, double high, const std::string& name);
// Passes when body throws and the message contains every piece
void fails(const std::function<void()>& body, const std::vector<std::string>& pieces,
           const std::string& name);
void run(const std::string& name, const std::function<void()>& body);
int report();

std::string case_file(const std::string& name);

}  // namespace test
