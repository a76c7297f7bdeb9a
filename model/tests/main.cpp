#include "support.hpp"

void fit_tests();
void linear_tests();
void filter_tests();
void loop_tests();
void noise_tests();
void watch_tests();

int main()
{
    fit_tests();
    linear_tests();
    filter_tests();
    loop_tests();
    noise_tests();
    watch_tests();
    return test::report();
}
