// Model test runner
#include "harness.hpp"

int main()
{
    return check::run_all();
}
