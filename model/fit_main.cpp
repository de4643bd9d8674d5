#include "fit.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return dpc::fit::run(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
