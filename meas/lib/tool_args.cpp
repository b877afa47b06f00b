// tool_args: tool options
#include "tool_args.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace meas {

double parse_double(const std::string& tok, const std::string& what) {
    const char* s = tok.c_str();
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (tok.empty() || end == s || *end != '\0' || errno == ERANGE || !std::isfinite(x))
        throw Error(what + ": not a number: '" + tok + "'");
    return x;
}

long parse_long(const std::string& tok, const std::string& what) {
    const char* s = tok.c_str();
    char* end = nullptr;
    errno = 0;
    long x = std::strtol(s, &end, 10);
    if (tok.empty() || end == s || *end != '\0' || errno == ERANGE)
        throw Error(what + ": not an integer: '" + tok + "'");
    return x;
}

Args::Args(int argc, char** argv, const std::vector<std::string>& known) {
    tool_ = argc > 0 ? argv[0] : "tool";
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) != 0) throw Error("unexpected argument '" + a + "'");
        std::string name = a.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw Error("unknown option '" + a + "'");
        if (i + 1 >= argc) throw Error("option '" + a + "' needs a value");
        if (val_.count(name)) throw Error("option '" + a + "' given twice");
        val_[name] = argv[++i];
    }
}

std::string Args::str(const std::string& name) const {
    auto it = val_.find(name);
    if (it == val_.end()) throw Error("missing option --" + name);
    return it->second;
}

double Args::num(const std::string& name) const { return parse_double(str(name), "--" + name); }

double Args::num(const std::string& name, double fallback) const {
    return has(name) ? num(name) : fallback;
}

long Args::integer(const std::string& name) const { return parse_long(str(name), "--" + name); }

long Args::integer(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

}  // namespace meas
