#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vegrix_trim_search.h"
#include "verilated.h"

// The Makefile passes the same values to Verilator as parameters.
#ifndef INJECTIONS
#error "INJECTIONS must be defined"
#endif
#ifndef SPACING
#error "SPACING must be defined"
#endif
#ifndef SETTLE
#error "SETTLE must be defined"
#endif

namespace {

const char *const POPULATION_FORMAT = "egrix_population 2";
const char *const CODES_FORMAT = "egrix_codes 1";
const int HIT_DELAY = 2;                    // cycles from inject rising to the hit pulse
const long SLOT = SETTLE + long(INJECTIONS) * SPACING;
const long SEARCH_LIMIT = 7 * SLOT + 100;

// Every search takes six slots, check high through the sixth. Done is seen this many cycles
// after start falls, the search's synchroniser taking three of the four start cycles.
const long SEARCH_CYCLES = 6 * SLOT - 1;

[[noreturn]] void fail(const std::string &message) {
    std::fprintf(stderr, "egrix_population: %s\n", message.c_str());
    std::exit(2);
}

// POPULATION FILE
struct Pixel {
    long index;
    double offset_e;
    double weights_e[2][4];   // [sign][bit], sign 1 for codes at or above zero
};

struct Population {
    double target_e = NAN;
    double lsb_e = NAN;
    double nominal_e = NAN;
    double width_e = NAN;   // S-curve width: the noise of each decision
    uint64_t noise_seed = 0;
    bool has_seed = false;
    std::vector<Pixel> pixels;
};

double number(const std::string &text, const std::string &where) {
    const char *begin = text.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno != 0 || !std::isfinite(value))
        fail(where + ": not a finite number: '" + text + "'");
    return value;
}

uint64_t whole(const std::string &text, const std::string &where) {
    const char *begin = text.c_str();
    char *end = nullptr;
    errno = 0;
    unsigned long long value = std::strtoull(begin, &end, 10);
    if (end == begin || *end != '\0' || errno != 0 || text[0] == '-')
        fail(where + ": not a whole number: '" + text + "'");
    return value;
}

std::vector<std::string> fields(const std::string &line) {
    std::istringstream stream(line);
    std::vector<std::string> out;
    std::string field;
    while (stream >> field) out.push_back(field);
    return out;
}

Population read_population(const char *path) {
    std::ifstream file(path);
    if (!file) fail(std::string("cannot open ") + path);

    Population population;
    std::string line;
    long line_number = 0;
    long declared = -1;
    bool ended = false;

    auto where = [&]() { return std::string(path) + ":" + std::to_string(line_number); };

    if (!std::getline(file, line) || line != POPULATION_FORMAT)
        fail(std::string(path) + ": first line is not '" + POPULATION_FORMAT + "'");
    line_number = 1;

    while (std::getline(file, line)) {
        line_number++;
        std::vector<std::string> items = fields(line);
        if (items.empty()) continue;
        if (ended) fail(where() + ": text after end");

        const std::string &key = items[0];
        if (key == "end") {
            if (items.size() != 1) fail(where() + ": end takes nothing");
            ended = true;
            continue;
        }
        if (declared < 0) {
            if (items.size() != 2) fail(where() + ": expected a name and one value");
            if (key == "target_e") population.target_e = number(items[1], where());
            else if (key == "lsb_e") population.lsb_e = number(items[1], where());
            else if (key == "nominal_e") population.nominal_e = number(items[1], where());
            else if (key == "width_e") population.width_e = number(items[1], where());
            else if (key == "noise_seed") {
                population.noise_seed = whole(items[1], where());
                population.has_seed = true;
            } else if (key == "pixels") {
                declared = long(whole(items[1], where()));
                population.pixels.reserve(declared);
            } else fail(where() + ": unknown field '" + key + "'");
            continue;
        }

        if (items.size() != 10) fail(where() + ": a pixel line has an index, an offset and 8 weights");
        Pixel pixel;
        pixel.index = long(whole(items[0], where()));
        if (pixel.index != long(population.pixels.size())) fail(where() + ": pixel out of order");
        pixel.offset_e = number(items[1], where());
        for (int s = 0; s < 2; s++)
            for (int b = 0; b < 4; b++) pixel.weights_e[s][b] = number(items[2 + 4 * s + b], where());
        population.pixels.push_back(pixel);
    }

    if (std::isnan(population.target_e) || std::isnan(population.lsb_e) ||
        std::isnan(population.nominal_e) || std::isnan(population.width_e) || !population.has_seed ||
        declared < 0)
        fail(std::string(path) + ": a header field is missing");
    if (!ended) fail(std::string(path) + ": no end line, the file is cut short");
    if (long(population.pixels.size()) != declared)
        fail(std::string(path) + ": " + std::to_string(population.pixels.size()) + " pixels, " +
             std::to_string(declared) + " declared");
    if (population.lsb_e <= 0.0 || population.width_e < 0.0) fail(std::string(path) + ": bad lsb_e or width_e");
    return population;
}

// NOISE
// Each pixel has its own stream, seeded from the noise seed and its index, so a pixel draws
// the same noise whichever shard or order it runs in.
uint64_t splitmix(uint64_t &state) {
    uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

class Normal {
public:
    Normal(uint64_t seed, uint64_t index) {
        uint64_t state = seed ^ (index * 0xd1342543de82ef95ULL);
        for (uint64_t &word : words_) word = splitmix(state);
    }

    double next() {
        if (spare_valid_) {
            spare_valid_ = false;
            return spare_;
        }
        double u1 = uniform();
        double u2 = uniform();
        double radius = std::sqrt(-2.0 * std::log(u1));
        spare_ = radius * std::sin(2.0 * M_PI * u2);
        spare_valid_ = true;
        return radius * std::cos(2.0 * M_PI * u2);
    }

private:
    uint64_t words_[4];
    double spare_ = 0.0;
    bool spare_valid_ = false;

    static uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

    uint64_t draw() {   // xoshiro256**
        uint64_t result = rotate(words_[1] * 5, 7) * 9;
        uint64_t t = words_[1] << 17;
        words_[2] ^= words_[0];
        words_[3] ^= words_[1];
        words_[1] ^= words_[2];
        words_[0] ^= words_[3];
        words_[2] ^= t;
        words_[3] = rotate(words_[3], 45);
        return result;
    }

    double uniform() { return (double(draw() >> 11) + 0.5) * 0x1.0p-53; }   // open interval
};

// PIXEL
double threshold_e(const Pixel &pixel, const Population &population, int code) {
    int sign = code >= 0 ? 1 : 0;
    int magnitude = std::abs(code);
    double shift = 0.0;
    for (int b = 0; b < 4; b++)
        if (magnitude & (1 << b)) shift += pixel.weights_e[sign][b];
    return population.nominal_e + pixel.offset_e + shift;
}

struct Result {
    int code;
    int out_of_range;
    long injections;
    long cycles;
};

class Bench {
public:
    explicit Bench(VerilatedContext *context) : top_(new Vegrix_trim_search(context)) {
        top_->clk = 0;
        top_->rst_n = 1;
        top_->start = 0;
        top_->hit = 0;
        top_->eval();
    }

    ~Bench() { top_->final(); }

    Result search(const Pixel &pixel, const Population &population, uint64_t noise_seed) {
        Normal noise(noise_seed, uint64_t(pixel.index));
        pixel_ = &pixel;
        population_ = &population;
        noise_ = &noise;
        countdown_ = 0;
        pulse_ = false;
        last_inject_ = false;
        injections_ = 0;
        check_cycles_ = 0;

        // reset is given by an edge, because the capture flop only sees its clear on one
        top_->rst_n = 1;
        cycle();
        top_->rst_n = 0;
        for (int i = 0; i < 3; i++) cycle();
        top_->rst_n = 1;
        for (int i = 0; i < 2; i++) cycle();

        top_->start = 1;
        for (int i = 0; i < 4; i++) cycle();
        top_->start = 0;

        long cycles = 0;
        while (!top_->done) {
            if (++cycles > SEARCH_LIMIT)
                fail("pixel " + std::to_string(pixel.index) + " not done after " +
                     std::to_string(SEARCH_LIMIT) + " cycles");
            cycle();
        }

        if (top_->check || top_->inject) fail("pixel " + std::to_string(pixel.index) + ": check or inject high at done");
        if (cycles != SEARCH_CYCLES || check_cycles_ != SLOT)
            fail("pixel " + std::to_string(pixel.index) + ": done after " + std::to_string(cycles) +
                 " cycles with check high for " + std::to_string(check_cycles_) + ", expected " +
                 std::to_string(SEARCH_CYCLES) + " and " + std::to_string(SLOT));
        if (!top_->trim_sign && top_->trim_mag == 0)
            fail("pixel " + std::to_string(pixel.index) + ": ends at the unused code k = 0");
        Result result;
        result.code = present_code();
        result.out_of_range = top_->out_of_range;
        result.injections = injections_;
        result.cycles = cycles;
        return result;
    }

private:
    std::unique_ptr<Vegrix_trim_search> top_;
    const Pixel *pixel_ = nullptr;
    const Population *population_ = nullptr;
    Normal *noise_ = nullptr;
    int countdown_ = 0;
    bool pulse_ = false;
    bool last_inject_ = false;
    long injections_ = 0;
    long check_cycles_ = 0;

    int present_code() const { return top_->trim_sign ? int(top_->trim_mag) : -int(top_->trim_mag); }

    // HIT is driven between clock edges: a held level follows the code at once, and a pulse
    // lasts one cycle.
    void cycle() {
        top_->clk = 0;
        top_->eval();

        pulse_ = false;
        if (countdown_ > 0 && --countdown_ == 0) pulse_ = true;
        bool held = threshold_e(*pixel_, *population_, present_code()) <= 0.0;
        top_->hit = pulse_ || held;
        top_->eval();

        top_->clk = 1;
        top_->eval();

        if (top_->check) check_cycles_++;
        bool inject = top_->inject;
        if (inject && !last_inject_) {
            injections_++;
            double charge = population_->target_e + (top_->check ? -0.5 : 0.5) * population_->lsb_e +
                            population_->width_e * noise_->next();
            if (charge > threshold_e(*pixel_, *population_, present_code())) countdown_ = HIT_DELAY;
        }
        last_inject_ = inject;
    }
};

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3 && argc != 5)
        fail("usage: egrix_population POPULATION CODES [FIRST COUNT]");

    Population population = read_population(argv[1]);
    long first = 0;
    long count = long(population.pixels.size());
    if (argc == 5) {
        first = long(whole(argv[3], "first"));
        count = long(whole(argv[4], "count"));
        if (first + count > long(population.pixels.size())) fail("shard runs past the last pixel");
    }

    std::unique_ptr<VerilatedContext> context(new VerilatedContext);
    Bench bench(context.get());

    FILE *out = std::fopen(argv[2], "w");
    if (!out) fail(std::string("cannot write ") + argv[2]);
    std::fprintf(out, "%s\n", CODES_FORMAT);
    std::fprintf(out, "injections %d\nspacing %d\nsettle %d\n", INJECTIONS, SPACING, SETTLE);
    std::fprintf(out, "first %ld\npixels %ld\n", first, count);

    long cycles = 0;
    for (long i = first; i < first + count; i++) {
        Result result = bench.search(population.pixels[i], population, population.noise_seed);
        cycles += result.cycles;
        std::fprintf(out, "%ld %d %d %ld\n", i, result.code, result.out_of_range, result.injections);
    }
    std::fprintf(out, "cycles %ld\nend\n", cycles);
    if (std::fclose(out) != 0) fail(std::string("cannot write ") + argv[2]);
    return 0;
}
