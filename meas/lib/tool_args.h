// tool_args: tool options
#pragma once
#include <map>
#include <string>
#include <vector>

#include "wave.h"

namespace meas {

// read `--name value` pairs, each name known and each number whole, else stop with Error
class Args {
public:
    // `known`: the option names the tool takes (without "--").
    Args(int argc, char** argv, const std::vector<std::string>& known);
    bool has(const std::string& name) const { return val_.count(name) != 0; }
    std::string str(const std::string& name) const;                 // required
    double num(const std::string& name) const;                      // required, a whole number
    double num(const std::string& name, double fallback) const;     // optional
    long integer(const std::string& name) const;                    // required
    long integer(const std::string& name, long fallback) const;     // optional

private:
    std::string tool_;
    std::map<std::string, std::string> val_;
};

// Strict conversions: the whole token must be the number, else Error naming `what`.
double parse_double(const std::string& tok, const std::string& what);
long parse_long(const std::string& tok, const std::string& what);

}  // namespace meas
